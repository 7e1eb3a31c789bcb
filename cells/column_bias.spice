* Column bias: follower sink and the shared bias voltages
.subckt column_bias vdd vss ibias col_aps vbn vbp vbnc vbpc

* Input diode, two pMOS units at 1 uA
xref ibias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 10 at 0.25 uA/um, L 4 (tt)
* The diode closes through an always-on nMOS so that vbp and the ibias pin stay separate ports.
xtie ibias vdd vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbn, one unit each side
xmirror_n vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 10 at 0.25 uA/um, L 4 (tt)
xdiode_n vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 17 at 0.25 uA/um, L 4 (tt)

* vbnc, 0.25 uA from two pMOS units in series
xsource_nc1 source_nc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_nc2 vbnc vbp source_nc vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_nc vbnc vbnc drain_n vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 22 at 0.125 uA/um, L 1 (tt)
* Long narrow device in triode under the replica, sized so that its drain sits near 0.25 V at every corner
xtriode_nc drain_n vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vbpc, 0.25 uA from two nMOS units in series
xsink_pc1 sink_pc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_pc2 vbpc vbn sink_pc vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_pc vbpc vbpc drain_p vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 17 at 0.125 uA/um, L 1 (tt)
xtriode_pc drain_p vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Follower sink, three units
xsink col_aps vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gm/ID 17 at 0.25 uA/um, L 4 (tt)

* Decoupling
xcap_n vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_nc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_p vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcap_pc vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends column_bias
