* DDS gain from the active pixel over eight rows of the column (body of the dds bench)
* The column reads its active pixel in every row, a frame of one row, because the DDS takes both of its
* samples inside one row time and does not depend on the frame period. Row 0 is dark and lets the column
* settle. The photocurrents light1 to light7 are set by dobcol.dds_bench at each corner.
.param frame_period = {50/6e6}

.include benches/supplies.spice
.include benches/row_drive.spice

.include cells/column.spice
xcol vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo pd pd_idle rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus column
.include benches/load_gates.spice
xgates_col vss xcol.xidle.xrows.vc xcol.xstage.replica_drain load_start load_gate_start
cload_dds dds_out 0 1p

* light of each read
* Read k is lit from half a clock before its row to clock 36, so pd is still at the sample (clock 38) and
* from the reset to the read (clocks 43 to 49). A one-row integration otherwise ramps col_aps 240 times
* faster than a 2 ms frame would, and the OTA's tracking lag would show up as gain error.
.param on_lead = {0.5*tclk}
.param off_at = {36*tclk}
iphoto pd 0 pwl(0 0
+ {row_start + frame - on_lead} 0 {row_start + frame - on_lead + 1n} {light1}
+ {row_start + frame + off_at} {light1} {row_start + frame + off_at + 1n} 0
+ {row_start + 2*frame - on_lead} 0 {row_start + 2*frame - on_lead + 1n} {light2}
+ {row_start + 2*frame + off_at} {light2} {row_start + 2*frame + off_at + 1n} 0
+ {row_start + 3*frame - on_lead} 0 {row_start + 3*frame - on_lead + 1n} {light3}
+ {row_start + 3*frame + off_at} {light3} {row_start + 3*frame + off_at + 1n} 0
+ {row_start + 4*frame - on_lead} 0 {row_start + 4*frame - on_lead + 1n} {light4}
+ {row_start + 4*frame + off_at} {light4} {row_start + 4*frame + off_at + 1n} 0
+ {row_start + 5*frame - on_lead} 0 {row_start + 5*frame - on_lead + 1n} {light5}
+ {row_start + 5*frame + off_at} {light5} {row_start + 5*frame + off_at + 1n} 0
+ {row_start + 6*frame - on_lead} 0 {row_start + 6*frame - on_lead + 1n} {light6}
+ {row_start + 6*frame + off_at} {light6} {row_start + 6*frame + off_at + 1n} 0
+ {row_start + 7*frame - on_lead} 0 {row_start + 7*frame - on_lead + 1n} {light7}
+ {row_start + 7*frame + off_at} {light7} {row_start + 7*frame + off_at + 1n} 0)

.tran 100n {row_start + 8*frame} 0 100n

.control
save v(vdd) v(rs) v(s) v(pd) v(vref) v(dds_out) v(xcol.col_aps)
run
let col_aps = v(xcol.col_aps)
write {raw} v(vdd) v(rs) v(s) v(pd) v(vref) v(dds_out) col_aps
.endc
