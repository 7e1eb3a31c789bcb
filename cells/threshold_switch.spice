* vcomp level selector
.subckt threshold_switch vdd vss vcomp_rest vcomp_hi vcomp_lo cmp_hi cmp_lo vcomp

* Rest select
xrest_gate cmp_hi cmp_lo vss vss vdd vdd rest sky130_fd_sc_hd__nor2_1

* Level switches
xswitch_rest vcomp_rest rest vcomp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57  $ on 1.2 kOhm (tt), 1.8 kOhm (ss)
xswitch_hi vcomp_hi cmp_hi vcomp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57  $ on 1.2 kOhm (tt), 1.8 kOhm (ss)
xswitch_lo vcomp_lo cmp_lo vcomp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.285 as=0.285 pd=2.57 ps=2.57  $ on 1.2 kOhm (tt), 1.8 kOhm (ss)

.ends threshold_switch
