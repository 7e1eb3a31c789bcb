* DDS gain from the active pixel over real frames with an exposure (body of the dds bench, exposed mode)
* dobcol.dds_bench sets frame_period, exposure and the photocurrents light1 to light7. Each read integrates
* its own light over its own exposure on top of the dark current, so read 1, which is dark, sits at the
* dark drop of the exposure. Read 0 comes from the power-up release and lets the column settle.
.param frame_period = 2m
.param exposure = 60

.include benches/supplies.spice
.include benches/row_drive.spice

.include cells/column.spice
xcol vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo pd pd_idle rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus column
.include benches/load_gates.spice
xgates_col vss xcol.xidle.xrows.vc xcol.xstage.replica_drain load_start load_gate_start
cload_dds dds_out 0 1p

* light of each read
* Read k is lit from half a clock before the release of its exposure, while pd is still held, to clock 36
* of its read, so pd is still at the sample (clock 38) and from the reset to the read (clocks 43 to 49),
* as in the one-row mode.
.param on_at = {42.5*tclk - exposure*row}
.param off_at = {36*tclk}
iphoto pd 0 pwl(0 0
+ {row_start + frame + on_at} 0 {row_start + frame + on_at + 1n} {light1}
+ {row_start + frame + off_at} {light1} {row_start + frame + off_at + 1n} 0
+ {row_start + 2*frame + on_at} 0 {row_start + 2*frame + on_at + 1n} {light2}
+ {row_start + 2*frame + off_at} {light2} {row_start + 2*frame + off_at + 1n} 0
+ {row_start + 3*frame + on_at} 0 {row_start + 3*frame + on_at + 1n} {light3}
+ {row_start + 3*frame + off_at} {light3} {row_start + 3*frame + off_at + 1n} 0
+ {row_start + 4*frame + on_at} 0 {row_start + 4*frame + on_at + 1n} {light4}
+ {row_start + 4*frame + off_at} {light4} {row_start + 4*frame + off_at + 1n} 0
+ {row_start + 5*frame + on_at} 0 {row_start + 5*frame + on_at + 1n} {light5}
+ {row_start + 5*frame + off_at} {light5} {row_start + 5*frame + off_at + 1n} 0
+ {row_start + 6*frame + on_at} 0 {row_start + 6*frame + on_at + 1n} {light6}
+ {row_start + 6*frame + off_at} {light6} {row_start + 6*frame + off_at + 1n} 0
+ {row_start + 7*frame + on_at} 0 {row_start + 7*frame + on_at + 1n} {light7}
+ {row_start + 7*frame + off_at} {light7} {row_start + 7*frame + off_at + 1n} 0)

* The 10 us limit is that of the static and steps benches, whose frames are as long
.tran 100n {row_start + 7*frame + 50*tclk - 10n} 0 10u

.control
save v(vdd) v(rs) v(s) v(pd) v(vref) v(dds_out) v(xcol.col_aps) v(rst_n)
run
let col_aps = v(xcol.col_aps)
write {raw} v(vdd) v(rs) v(s) v(pd) v(vref) v(dds_out) col_aps v(rst_n)
.endc
