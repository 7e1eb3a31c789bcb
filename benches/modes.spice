* Body of the mode-change benches: one change of exposure between 240 and 16 rows, at typical
* The deck sets active_row and the sequencer's image. With shorten = 1 the exposure goes from 240 rows to
* 16, otherwise from 16 to 240; the new value is set in the middle of frame 2 and takes effect at the
* start of frame 3.
.param frame_period = 2m
.param tclk = {1/6e6}
.param frame = {frame_period}
.param cpd = 22f
.param first_row = 7.5833u
.param shorten = 1

.include benches/supplies.spice
.include benches/sequencer_drive.spice

* a corner before the end of the latch reset at clock 2, which the drive's breakpoints leave out
vbreak_latch breakpoints_latch 0 pulse(0 1 {first_edge + 2*clock} {clock} {clock} {clock} {row})

vselect exposure_select 0 pwl(0 {shorten ? 0 : vdd} {first_row + 2.5*frame} {shorten ? 0 : vdd}
+ {first_row + 2.5*frame + 1n} {shorten ? vdd : 0})

.include cells/column.spice
xcol vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo pd pd_idle rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus column
.include benches/load_gates.spice
xgates_col vss xcol.xidle.xrows.vc xcol.xstage.replica_drain load_start load_gate_start
cload_dds dds_out 0 1p

* light, from the end of the active row's first reset, changed at the end of its reset in frame 1
* The pixel integrates from the release at clock 43 to clock 4 of its read, 50E - 39 clocks for an
* exposure of E rows. Frame 2 is brighter by 200 mV at 240 rows or darker by 180 mV at 16 rows, and the
* light then stays, so the two exposures put pd about 280 mV apart. Before its first read the pixel is
* not held, and the light for 16 rows would take pd below ground and stop the run, so it starts dark.
.param long_time = {(50*240 - 39)*tclk}
.param short_time = {(50*16 - 39)*tclk}
.param i_before = {shorten ? 0.10*cpd/long_time : 0.20*cpd/short_time}
.param i_after = {0.30*cpd/long_time}
.param lit = {first_row + active_row*50*tclk + 43*tclk}
.param change = {lit + frame}
iphoto pd 0 pwl(0 0 {lit} 0 {lit + 1n} {i_before} {change} {i_before} {change + 1n} {i_after})

.option reltol=3e-3
.option chgtol=1e-14
.tran 100n {first_row + 5*frame + (active_row + 1)*50*tclk} 0 100n

.control
save v(vdd) v(rs) v(stb_p) v(stb_m) v(latch_rst_n) v(rst_n) v(pd) v(event) v(polarity) v(c_plus) v(c_minus)
+ v(dds_out) v(xcol.col_aps)
run
let col_aps = v(xcol.col_aps)
write modes.raw v(vdd) v(rs) v(stb_p) v(stb_m) v(latch_rst_n) v(rst_n) v(pd) v(event) v(polarity) v(c_plus)
+ v(c_minus) v(dds_out) col_aps
.endc
