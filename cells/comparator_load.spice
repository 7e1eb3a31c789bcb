* comparator load on col_cmp, 2 uA
.subckt comparator_load vdd vss col_cmp vbp vbpc

* unit sources, gm/ID 10.7 at 0.25 uA/um, L 4, gm/gds 1170 (tt)
xsource cascode vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.28 as=0.57 pd=2.28 ps=4.57 m=4

* cascodes, gm/ID 15.4 at 0.25 uA/um, L 1, gm/gds 510 (tt)
xcascode col_cmp vbpc cascode vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.57 as=0.28 pd=4.57 ps=2.28 m=4
.ends comparator_load
