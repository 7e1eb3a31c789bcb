* change-detection pixel, one row of the column
.subckt pixel vdd vss pd rst_n rs az vcomp col_aps col_cmp

* Every kit device carries an explicit m=1. Without it ngspice does not pass an
* instance multiplier (the 239 load pixels) down to the kit subcircuits.

* photodiode, 5 um x 5 um
xphotodiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20 m=1

* reset and source follower
* L 0.5: off current 1.2 fA/um at ff against 2.6 nA/um at L 0.15, which would hold pd at vdd
xreset pd rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1
* gm/ID 17.7 at 1.4 uA/um, L 0.5 (tt)
xfollower vdd pd sf vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.285 as=0.285 pd=2.57 ps=2.57 m=1
* lvt: nfet_01v8 Vth 0.79 V at L 0.15 (ss) leaves no drive at col_aps near 0.7 V
xselect col_aps rs sf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57 m=1

* coupling capacitors, vc on the top plates
* 13.2 um x 3.63 um, the area of a 6.92 um square, long and narrow so that the two stack in the tile
xcaps vc sf sky130_fd_pr__cap_mim_m3_1 w=13.2 l=3.63 m=1
xccomp vc vcomp sky130_fd_pr__cap_mim_m3_1 w=13.2 l=3.63 m=1

* comparator input and access
* Four separate 1 um devices, because the replica in comparator_stage is built of the same
* unit and a single 4 um device sits 12 mV lower at the same current density.
* They are drawn as four fingers, so the sources share three columns and the drains two.
* gm/ID 20.4 at 0.5 uA/um, L 0.5, gm/gds 146 (tt)
xinput1 d vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.14 as=0.2125 pd=1.28 ps=1.925 m=1
xinput2 d vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.14 as=0.2125 pd=1.28 ps=1.925 m=1
xinput3 d vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.14 as=0.2125 pd=1.28 ps=1.925 m=1
xinput4 d vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.14 as=0.2125 pd=1.28 ps=1.925 m=1
* lvt at L 0.3: Vth 0.65 V at L 0.15 against 0.57 V at L 0.5 (ss), and a tenth of
* the L 0.15 off current at ff, which 239 idle pixels would otherwise draw from col_cmp.
* Drawn as two 2 um fingers between two col_cmp columns.
xaccess col_cmp rs d vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.14 as=0.56 pd=9.14 ps=4.56 m=1

* auto-zero T-switch
xzero_gate vc az mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1197 as=0.0588 pd=1.41 ps=0.7 m=1
xzero_drain mid az d vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.0588 as=0.1197 pd=0.7 ps=1.41 m=1
* A long, weak pull-up limits the charge it pushes through xzero_gate while az falls and both still conduct.
xzero_pull mid az vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1

.ends pixel
