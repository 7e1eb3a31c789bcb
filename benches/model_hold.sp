* Model bench, hold runs: the charge that the auto-zero leaves on vc, its droop over a frame, the kick of
* az into the photodiode, and the dark-level fall (body)
* dobcol.model_bench sets pd_level. Rows are driven as in the short benches, with the latch strobes idle.
.param frame_period = 2m

.include benches/supplies.spice
.include benches/row_drive.spice

* Stored pixel, with its photodiode pinned at pd_level, so that sf is the same at the same clock of every
* row and only charge moves vc. az pulses in the first two rows only: the first brings vc near its level
* from wherever the operating point left it, and the second stores.
vheld_pd pd_held 0 {pd_level}
vzero_twice zero_twice_in 0 pwl(0 0 {row_start + 31*tclk} 0 {row_start + 31*tclk + 1n} {vdd}
+ {row_start + 37*tclk} {vdd} {row_start + 37*tclk + 1n} 0
+ {frame + row_start + 31*tclk} 0 {frame + row_start + 31*tclk + 1n} {vdd}
+ {frame + row_start + 37*tclk} {vdd} {frame + row_start + 37*tclk + 1n} 0)
xbuf_zero_twice zero_twice_in vss vss vdd_drive vdd_drive az_twice sky130_fd_sc_hd__buf_2
xbias vdd vss ibias col_aps vbn vbp vbnc vbpc column_bias
xload vdd vss col_cmp vbp vbpc comparator_load
xstage vdd vss col_cmp pre cmp_en vbp vbpc vbn cmp_out comparator_stage
xthreshold vdd vss vcomp_rest vcomp_hi vcomp_lo cmp_hi cmp_lo vcomp threshold_switch
xheld vdd vss pd_held vdd_drive rs az_twice vcomp col_aps col_cmp pixel
xidle vdd vss pd_idle idle_rst_n vss vss vcomp col_aps col_cmp load_rows
.include benches/load_gates.spice
xgates vss xidle.xrows.vc xstage.replica_drain load_start load_gate_start

* Working pixel in the dark, in a column of its own: reset, auto-zeroed and selected every row, with its
* photodiode floating as in operation
ibias_dark dark_ibias 0 1u
xbias_dark vdd vss dark_ibias dark_aps dark_vbn dark_vbp dark_vbnc dark_vbpc column_bias
xload_dark vdd vss dark_cmp dark_vbp dark_vbpc comparator_load
xstage_dark vdd vss dark_cmp pre cmp_en dark_vbp dark_vbpc dark_vbn dark_out comparator_stage
xdark vdd vss pd_dark rst_n rs az vcomp dark_aps dark_cmp pixel

.csparam tclk = {tclk}
.csparam frame = {frame}
.csparam row_start = {row_start}
.tran 100n {2*frame + row_start + 40*tclk} 0 2u

.control
set num_threads=1
save v(xheld.vc) v(pd_dark) v(vcomp)
run

define value_at(signal, instant) mean((time eq vecmin((time ge instant)*time + (time lt instant)*1))*signal)*length(time)

* The store: az falls at clock 37 of the second row. One frame later vc is read at the end of the first
* precharge, where col_cmp and d are back at the auto-zero level as in every comparison, because d's
* coupling to vc moves it by millivolts as col_cmp swings. vcomp has stepped to vcomp_hi there, and
* dobcol.model_bench takes that step out with the capacitances of the small-signal run.
let store = frame + row_start
let before = value_at(v(xheld.vc), store + 36.9*tclk)
let stored = value_at(v(xheld.vc), store + 37.5*tclk)
let injection = stored - before
let held_change = value_at(v(xheld.vc), store + frame + 6.95*tclk) - stored
let vcomp_change = value_at(v(vcomp), store + frame + 6.95*tclk) - value_at(v(vcomp), store + 37.5*tclk)
echo "injection = $&injection"
echo "held_change = $&held_change"
echo "vcomp_change = $&vcomp_change"

* az rising at clock 31 of the second row, with vc already near its level
let kick = value_at(v(pd_dark), store + 31.5*tclk) - value_at(v(pd_dark), store + 30.9*tclk)
echo "kick = $&kick"

* from the end of the first reset to just before the next one
let dark_start = value_at(v(pd_dark), row_start + 43.5*tclk)
let dark_end = value_at(v(pd_dark), store + 38.9*tclk)
let dark_fall = dark_start - dark_end
echo "dark_level = $&dark_start"
echo "dark_fall = $&dark_fall"
.endc
