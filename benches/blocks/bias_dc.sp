Sublume bias DC currents

* Supplies and reference
Vdda vdda 0 {vdd}
Vss vss 0 0
Iref vdda iref 100u

* Code and control levels through 100 ohm
Vbits_ten bits_ten 0 {vdd}
Vbits_five bits_five 0 0
Vcontrol control 0 0
Rb3 bits_ten b3 100
Rb2 bits_five b2 100
Rb1 bits_ten b1 100
Rb0 bits_five b0 100
Rm3 bits_ten m3 100
Rm2 bits_five m2 100
Rm1 bits_ten m1 100
Rm0 bits_five m0 100
Rhold control hold 100

Xbias iref b3 b2 b1 b0 m3 m2 m1 m0 hold vb_bias vb_mod vcasp vb_pull vcasn vbp vdda vss sublume_bias

* Copies of the output devices, drains held where the output stage holds them
* IBIAS share and IMOD/2 share of a standing source, each on half of its cascode
Xsb_tail sb_mid vb_bias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=20 mult=20
Xsb_casc sb_drain vcasp sb_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=15 mult=15
Vsb sb_drain 0 1.2
Xsm_tail sm_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=20 mult=20
Xsm_casc sm_drain vcasp sm_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=15 mult=15
Vsm sm_drain 0 1.2

* Push tail with its cascode
Xpt_tail pt_mid vb_mod vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 m=20 mult=20
Xpt_casc pt_drain vcasp pt_mid vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 m=20 mult=20
Vpt pt_drain 0 1.7

* Pull tail with its cascode
Xpl_tail pl_mid vb_pull vss vss sky130_fd_pr__nfet_g5v0d10v5 w=88 l=4 nf=8 ad=12.76 as=15.95 pd=90.32 ps=112.9 m=20 mult=20
Xpl_casc pl_drain vcasn pl_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16 m=20 mult=20
Vpl pl_drain 0 1.0

.control
set num_threads=1

* Measure at codes 10 and 10, then 15 and 15
let code = 10
let step = 0
while step < 2
  op
  let ibias = i(Vsb) * 1000
  let share = i(Vsm) * 1000
  let push = i(Vpt) * 1000
  let pull = -i(Vpl) * 1000
  let half = 0.217 * code
  let diff = 100 * (share - pull) / half
  let ibias_err = 100 * (ibias / (0.183 * code) - 1)
  let supply = -i(Vdda) * 1000 - ibias - share - push
  if step = 0
    echo "ibias_ma = $&ibias"
    echo "ibias_err_pct = $&ibias_err"
    echo "share_ma = $&share"
    echo "push_ma = $&push"
    echo "pull_ma = $&pull"
    echo "share_pull_diff_pct = $&diff"
    echo "bias_supply_ma = $&supply"
    print v(xbias.ref_mid) v(xbias.ref_casc) v(xbias.bd1) v(xbias.bias_casc) v(xbias.vbias_mid) v(xbias.vmod_mid) v(xbias.copy_mid) v(xbias.md1) v(xbias.mod_gate) v(iref) v(vb_bias) v(vb_mod) v(vcasp) v(vb_pull) v(vcasn) v(vbp) v(sb_mid) v(sm_mid) v(pt_mid) v(pl_mid)
  else
    echo "ibias15_ma = $&ibias"
    echo "ibias15_err_pct = $&ibias_err"
    echo "share15_ma = $&share"
    echo "push15_ma = $&push"
    echo "pull15_ma = $&pull"
    echo "share_pull_diff15_pct = $&diff"
  end
  let supply_v = v(vdda)
  alter Vbits_five dc = $&supply_v
  let code = 15
  let step = step + 1
end
.endc

.end
