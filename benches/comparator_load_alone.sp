comparator load current into col_cmp

vsupply vdd 0 {vdd}

* vbp and vbpc as column_bias makes them: two source units at 1 uA, and the
* long pMOS diode at 0.24 uA
ireference vbp 0 1u
xreference vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 ad=0.28 as=0.425 pd=2.28 ps=3.425
icascode vbpc 0 0.24u
xcascode_diode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=11 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1

* col_cmp held at the auto-zero level
vcolumn col_cmp 0 0.6

xdut vdd 0 col_cmp vbp vbpc comparator_load

.control
set num_threads=1
op
let current_ua = 1e6*i(vcolumn)
print current_ua
.endc
.end
