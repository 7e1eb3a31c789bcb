* Delta-difference sampling amplifier, non-inverting, gain 1 + C1/C2
.subckt dds vdd vss col_aps vref s dds_out vbn vbp vbnc vbpc

* sampling switches
XSref inp s vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XSfb inn s dds_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1197 as=0.1197 pd=1.41 ps=1.41

* Cin, C1, C2 from one 5 um x 5 um unit
XCin inp col_aps sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=10
XC1a inn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC1b inn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2a inn dds_out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2b inn dds_out sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* dummy units at the ends of the line, both plates on vss
XCdummy_bottom vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
XCdummy_top vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1

* tail, 6 units
XMtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=6 ad=0.38 as=0.38 pd=3.04 ps=3.04  $ gm/ID 10.3 at 0.25 uA/um, L 4 (tt)

* Low-Vt input pair with the body on the tail. A standard pMOS needs about 1.1 V of
* Vsg here, which leaves the tail no room at 1.62 V with 0.7 V at the inputs.
XMinp fold_diode inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.85 as=2.85 pd=21.14 ps=21.14  $ gm/ID 12.4 at 0.15 uA/um, L 2 (tt)
XMinn fold_out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.85 as=2.85 pd=21.14 ps=21.14  $ gm/ID 12.4 at 0.15 uA/um, L 2 (tt)

* top sources, 3 units each
XMtop_diode top_diode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=3 ad=0.38 as=0.38 pd=3.04 ps=3.04  $ gm/ID 10.3 at 0.25 uA/um, L 4 (tt)
XMtop_out top_out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=3 ad=0.38 as=0.38 pd=3.04 ps=3.04  $ gm/ID 10.3 at 0.25 uA/um, L 4 (tt)

* pMOS cascodes
XMpc_diode mirror vbpc top_diode vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.38 as=0.38 pd=3.04 ps=3.04  $ gm/ID 15.3 at 0.25 uA/um, L 1 (tt)
XMpc_out dds_out vbpc top_out vdd sky130_fd_pr__pfet_01v8 w=2 l=1 m=3 ad=0.38 as=0.38 pd=3.04 ps=3.04  $ gm/ID 15.3 at 0.25 uA/um, L 1 (tt)

* The nMOS cascodes use L 2 instead of the unit's L 1 to keep 60 dB at 0.4 V out,
* where they have only 0.15 V across them. The folding nodes still sit near 0.24 V.
XMnc_diode mirror vbnc fold_diode vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.38 as=0.38 pd=3.04 ps=3.04  $ gm/ID 19.6 at 0.25 uA/um, L 2 (tt)
XMnc_out dds_out vbnc fold_out vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=3 ad=0.38 as=0.38 pd=3.04 ps=3.04  $ gm/ID 19.6 at 0.25 uA/um, L 2 (tt)

* wide-swing sink mirror, 6 units each
XMsink_diode fold_diode mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=6 ad=0.38 as=0.38 pd=3.04 ps=3.04  $ gm/ID 17.1 at 0.25 uA/um, L 4 (tt)
XMsink_out fold_out mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=6 ad=0.38 as=0.38 pd=3.04 ps=3.04  $ gm/ID 17.1 at 0.25 uA/um, L 4 (tt)

.ends dds
