* Column bias: follower sink and the shared bias voltages
.subckt column_bias vdd vss ibias col_aps vbn vbp vbnc vbpc

* Input diode, two pMOS units at 1 uA
xref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 ad=0.28 as=0.425 pd=2.28 ps=3.425  $ gm/ID 10 at 0.25 uA/um, L 4 (tt)

* vbn, one unit each side
xmirror_n vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.57 as=0.28 pd=4.57 ps=2.28  $ gm/ID 10 at 0.25 uA/um, L 4 (tt)
xdiode_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.57 as=0.57 pd=4.57 ps=4.57  $ gm/ID 17 at 0.25 uA/um, L 4 (tt)

* vbp, six units each side
* vbp gets its own diode at 3 uA, apart from the input diode. When col_cmp is released from vdd the
* comparator load's sources leave triode, and their gate charge held vbp 2.7 mV low through the whole
* precharge clock while the 1 uA input diode drove it, and the replica level moved with it.
xsink_p vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=6 ad=0.57 as=0.57 pd=4.57 ps=4.57  $ gm/ID 17 at 0.25 uA/um, L 4 (tt)
xdiode_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=6 ad=0.38 as=0.38 pd=3.04 ps=3.04  $ gm/ID 10 at 0.25 uA/um, L 4, 1/gm 32 kOhm (tt)

* Cascode gates
* Each narrow long diode sits about 0.25 V above its cascode's Vgs at every corner, so the unit under the
* cascode keeps 0.2 to 0.3 V. We avoid stacked devices here because a node between two devices that start
* off is singular at ss with gmin 1e-15 and the operating point fails.
xsource_nc vbnc ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.57 as=0.57 pd=4.57 ps=4.57  $ half unit, 0.24 uA (tt)
xdiode_nc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1197 as=0.1197 pd=1.41 ps=1.41  $ Vgs 0.87 V at 0.24 uA (tt)
* vbpc runs at twice the current of vbnc, its diode at twice the W/L, which halves its swing on that release
xsink_pc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=10 m=2 ad=0.57 as=0.57 pd=4.57 ps=4.57  $ two half units, 0.48 uA (tt)
xdiode_pc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5.5 ad=0.1197 as=0.1197 pd=1.41 ps=1.41  $ Vsg 1.34 V at 0.48 uA (tt)

* Follower sink, three units
xsink col_aps vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=3 ad=0.57 as=0.57 pd=4.57 ps=4.57  $ gm/ID 17 at 0.25 uA/um, L 4 (tt)

* Decoupling
xcap_n vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_nc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_p vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_pc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends column_bias
