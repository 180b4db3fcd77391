* VCCD to VDDA level shifter

.subckt sublume_ls in out outb hold vccd vdda vss

* Invert the input on VCCD
* sized to drive the reset pull-down within 0.1 ns
Xinvp inb in vccd vccd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half the PMOS width, the input sits low while VCCD is absent
Xinvn inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Invert hold on VDDA
* minimum devices, hold changes only with VCCD
Xholdp holdb hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xholdn holdb hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Pull the latch down
* Keep the enable device next to set_n, so that an input toggling during hold cannot share charge with set_n.
* as wide as the input device, so the series pair overpowers the load at 1.62 V
Xenable set_n holdb enable vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wide because its gate sees only VCCD, slow and cold at 1.62 V against a 3.6 V load
Xset enable in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* single device, so narrower than the set stack for the same pull
Xreset reset_n inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Force the safe value while VCCD is absent
* full VDDA gate drive, so it flips the latch within 1 ns
Xhold reset_n hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cross-coupled loads
* weak enough for the pull-downs to win at 1.62 V, strong enough for a 1.5 ns delay
Xloadset set_n reset_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
Xloadreset reset_n set_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* Buffer both outputs
* 2:1 ratio drives about 20 fF in 0.2 ns and keeps the latch load small
Xoutp out set_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xoutn out set_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08
Xoutbp outb reset_n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xoutbn outb reset_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 ad=0.218 as=0.218 pd=2.08 ps=2.08
.ends
