* comparator stage: trip replica, col_cmp precharge and gain to logic level
.subckt comparator_stage vdd vss col_cmp pre cmp_en vbp vbpc vbn cmp_out

* trip level replica, twice the pixel at the same current density
* The precharge must bring col_cmp (about 1.6 pF with its 240 pixels) to the trip level from ground or
* from vdd. The replica's 4 uA slews it up from ground in about 2.5 clocks, so the sequencer precharges
* for three. A quarter-size replica left it 300 mV short.
xreplica_source replica_cascode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.28 as=0.57 pd=2.28 ps=4.57 m=8
xreplica_cascode vaz vbpc replica_cascode vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.57 as=0.28 pd=4.57 ps=2.28 m=8
* two copies of the pixel access switch in parallel drop what one drops at half the current
xreplica_access vaz vdd replica_drain vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=0.56 as=1.14 pd=4.28 ps=8.57 m=2
* gm/ID 20.4 at 0.5 uA/um, L 0.5 (tt)
xreplica_input replica_drain replica_drain vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.285 as=0.285 pd=2.57 ps=2.57 m=8

* precharge of col_cmp
* Its source sits near 0.7 V, so at ss a 0.5 um switch slewed col_cmp down from vdd at only 3 uA.
xprecharge col_cmp pre vaz vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.57 as=0.57 pd=4.57 ps=4.57 m=1

* first gain stage, units as in comparator_load
xfirst_source first_cascode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.28 as=0.57 pd=2.28 ps=4.57 m=1
xfirst_cascode first vbpc first_cascode vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.57 as=0.28 pd=4.57 ps=2.28 m=1
* gm/ID 20.4 at 0.5 uA/um, L 0.5, gm/gds 146 (tt)
xfirst_input first col_cmp first_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.285 as=0.285 pd=2.57 ps=2.57 m=1
* The enable switch doubles as source degeneration. Its drop at 0.5 uA stands in
* for the pixel access switch, so the stage trips at the auto-zero level of col_cmp
* and not at the replica's gate, which sits lower by that drop.
xfirst_enable first_tail cmp_en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.171 as=0.171 pd=1.77 ps=1.77 m=1

* second gain stage
* Its input device equals the first one, so the first stage trips with its drain
* near the replica's drain and the output gate's threshold does not move the trip.
xsecond_source second_cascode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.28 as=0.57 pd=2.28 ps=4.57 m=1
xsecond_cascode second vbpc second_cascode vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.57 as=0.28 pd=4.57 ps=2.28 m=1
xsecond_input second first second_tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.285 as=0.285 pd=2.57 ps=2.57 m=1
xsecond_enable second_tail cmp_en vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.171 as=0.171 pd=1.77 ps=1.77 m=1

* output low unless enabled and out of precharge
* The latch strobes close half a clock before pre rises or cmp_en falls, so the
* output gate takes both directly.
xoutput second pre cmp_en vss vss vdd vdd cmp_out sky130_fd_sc_hd__nor3b_1
.ends comparator_stage
