* comparator stage: trip replica, col_cmp precharge and gain to logic level
.subckt comparator_stage vdd vss col_cmp pre cmp_en vbp vbpc vbn cmp_out

* trip level replica, a quarter of the pixel at the same current density
xreplica_source replica_cascode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xreplica_cascode vaz vbpc replica_cascode vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* four copies of the pixel access switch in series drop what one drops at four times the current
xreplica_access1 vaz vdd replica_access1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xreplica_access2 replica_access1 vdd replica_access2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xreplica_access3 replica_access2 vdd replica_access3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xreplica_access4 replica_access3 vdd replica_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* gm/ID 20.4 at 0.5 uA/um, L 0.5 (tt)
xreplica_input replica_drain replica_drain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* precharge of col_cmp
xprecharge col_cmp pre vaz vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* first gain stage, units as in comparator_load
xfirst_source first_cascode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xfirst_cascode first vbpc first_cascode vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
* gm/ID 20.4 at 0.5 uA/um, L 0.5, gm/gds 146 (tt)
xfirst_input first col_cmp first_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* The enable switch doubles as source degeneration. Its drop at 0.5 uA stands in
* for the pixel access switch, so the stage trips at the auto-zero level of col_cmp
* and not at the replica's gate, which sits lower by that drop.
xfirst_enable first_tail cmp_en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1

* second gain stage
* Its input device equals the first one, so the first stage trips with its drain
* near the replica's drain and the output gate's threshold does not move the trip.
xsecond_source second_cascode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xsecond_cascode second vbpc second_cascode vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xsecond_input second first second_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xsecond_enable second_tail cmp_en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1

* output low unless enabled and out of precharge
* The latch strobes close half a clock before pre rises or cmp_en falls, so the
* output gate takes both directly.
xoutput second pre cmp_en vss vss vdd vdd cmp_out sky130_fd_sc_hd__nor3b_1
.ends comparator_stage
