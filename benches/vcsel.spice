* VCSEL bench model

* V = R I + n ln(1 + I/Is), R = 56.7 ohm, n = 51.7 mV, Is = 5.87e-16 A
.subckt vcsel anode cathode light
Lseries anode pad 0.05n
Cpad pad cathode 0.1p
Rcontact pad inner 10
Rinner inner junction 46.7
Cjunction junction cathode 0.24p

* Pin the junction at 27 C so that n stays 51.7 mV at every corner.
Vjunction junction diode 0
Djunction diode cathode vcsel_junction temp=27

* light in mW, 0.45 mW/mA above 1.5 mA
Blight light 0 V = 0.45 * max(1000 * I(Vjunction) - 1.5, 0)

* n / (kT/q) at 300.15 K
.model vcsel_junction D (IS=5.87e-16 N=1.99884 RS=0 CJO=0 TT=0)
.ends vcsel
