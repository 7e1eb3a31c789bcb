* Applied thresholds: one darker and one brighter comparison at the row timing (body of the threshold bench)
* Frames 0 and 1 are blanked, frame 2 is darker than frame 1 and frame 3 brighter than frame 2. The
* photocurrent of frame k (light0 to light3) flows from the end of the reset in frame k - 1.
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
+ {edge + 2*frame + 1n} {light3})

.tran 100n {3*frame + row_start + 36*tclk} 0 10u

.control
save v(vdd) v(rs) v(pd) v(event) v(polarity) v(c_plus) v(c_minus) v(stb_p) v(stb_m) v(latch_rst_n)
run
write {raw} v(vdd) v(rs) v(pd) v(event) v(polarity) v(c_plus) v(c_minus) v(stb_p) v(stb_m) v(latch_rst_n)
.endc
