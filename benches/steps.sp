* Photodiode steps of 140 and 60 mV in both directions at two signal levels (body of the steps bench)
* Frames 0 and 1 are blanked. The photocurrent of frame k (light0 to light11) flows from the end of the
* reset in frame k - 1 and fills pd from its release, and dobcol.steps sets each one so that the realised
* steps fall in their windows.
.param frame_period = 2m

.include benches/supplies.spice
.include benches/row_drive.spice

.include cells/column.spice
xcol vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo pd pd_idle rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus column
.include benches/load_gates.spice
xgates_col vss xcol.xidle.xrows.vc xcol.xstage.replica_drain load_start load_gate_start
cload_dds dds_out 0 1p

.param edge = {row_start + 43*tclk}
iphoto pd 0 pwl(0 {light0} {edge} {light0}
+ {edge + 1n} {light1} {edge + frame} {light1}
+ {edge + frame + 1n} {light2} {edge + 2*frame} {light2}
+ {edge + 2*frame + 1n} {light3} {edge + 3*frame} {light3}
+ {edge + 3*frame + 1n} {light4} {edge + 4*frame} {light4}
+ {edge + 4*frame + 1n} {light5} {edge + 5*frame} {light5}
+ {edge + 5*frame + 1n} {light6} {edge + 6*frame} {light6}
+ {edge + 6*frame + 1n} {light7} {edge + 7*frame} {light7}
+ {edge + 7*frame + 1n} {light8} {edge + 8*frame} {light8}
+ {edge + 8*frame + 1n} {light9} {edge + 9*frame} {light9}
+ {edge + 9*frame + 1n} {light10} {edge + 10*frame} {light10}
+ {edge + 10*frame + 1n} {light11})

.tran 100n {11*frame + row_start + 50*tclk} 0 10u

.control
save v(vdd) v(rs) v(pd) v(event) v(polarity) v(c_plus) v(c_minus) v(stb_p) v(stb_m) v(latch_rst_n)
+ v(xcol.cmp_out) v(xcol.col_aps)
run
let cmp_out = v(xcol.cmp_out)
let col_aps = v(xcol.col_aps)
write {raw} v(vdd) v(rs) v(pd) v(event) v(polarity) v(c_plus) v(c_minus) v(stb_p) v(stb_m) v(latch_rst_n)
+ cmp_out col_aps
.endc
