Pixel hold: dark fall of the photodiode and charge lost from the stored vc over one frame
.param frame_period = 2m
.param released = 1.5u

* supplies and levels
vsupply vdd 0 {vdd}
vground vss 0 0
ibias ibias 0 1u
vvcomp vcomp 0 0.3
xbias vdd vss ibias col_aps vbn vbp vbnc vbpc column_bias

* col_cmp load for the auto-zero, about the comparator load's 2 uA at the stored level
* A resistor and not the cascoded load, so col_cmp moves only a few mV when vc droops, and the
* gate-drain capacitance of M4 cannot feed a rail-to-rail swing back into the vc it measures.
vload load_level 0 0.65
rload load_level col_cmp 100k

* Held pixel: auto-zero store during the reset, rs and az low for the frame, then reset and
* selected again, so vc is read one frame apart after the same release of the same reset.
vreset rst_n_in 0 pwl(0 0 {released} 0 {released + 1n} {vdd}
+ {released + frame_period - 1u} {vdd} {released + frame_period - 1u + 1n} 0
+ {released + frame_period} 0 {released + frame_period + 1n} {vdd})
vselect rs_in 0 pwl(0 {vdd} {released + 3.5u} {vdd} {released + 3.5u + 1n} 0
+ {released + frame_period - 1.5u} 0 {released + frame_period - 1.5u + 1n} {vdd})
* az starts high, so no vc floats in the operating point
vzero az_in 0 pwl(0 {vdd} 1.2u {vdd} {1.2u + 1n} 0)
* row lines through kit buffers on a supply of their own
vdrive vdrive 0 {vdd}
xbuf_reset rst_n_in vss vss vdrive vdrive rst_n sky130_fd_sc_hd__buf_2
xbuf_select rs_in vss vss vdrive vdrive rs sky130_fd_sc_hd__buf_2
xbuf_zero az_in vss vss vdrive vdrive az sky130_fd_sc_hd__buf_2
xheld vdd vss pd rst_n rs az vcomp col_aps col_cmp pixel

* Dark pixel: reset once and kept selected on a column line of its own, so its photodiode is read
* in the same state exactly one frame apart
ibias_dark ibias_dark 0 1u
xbias_dark vdd vss ibias_dark col_aps_dark vbn_dark vbp_dark vbnc_dark vbpc_dark column_bias
vreset_dark rst_n_dark_in 0 pwl(0 0 {released} 0 {released + 1n} {vdd})
xbuf_reset_dark rst_n_dark_in vss vss vdrive vdrive rst_n_dark sky130_fd_sc_hd__buf_2
xdark vdd vss pd_dark rst_n_dark vdd az vcomp col_aps_dark vss pixel

* Leakage is all this bench measures. Even the configuration's gmin of 1e-15 S across each junction
* would set a floor of 0.4 mV on the dark fall and 20 uV on the droop at 0 C, and at the default
* reltol the step control alone moves the second reading of vc by up to 0.3 mV. Both are lowered
* here until a tenfold change no longer moves the result.
.options reltol=1e-6 gmin=1e-17
.tran 100n {released + frame_period + 3.5u} 0 1u

.control
set num_threads=1
save v(pd) v(pd_dark) v(xheld.vc)
run
let frame_period = 2m
let released = 1.5u
let t_first = released + 3u
let t_second = released + frame_period + 3u
let t_dark = released + 1u
let t_dark_end = t_dark + frame_period
let vc_first = 1e9
let vc_second = 1e9
let pd_first = 1e9
let pd_second = 1e9
let pd_dark_first = 1e9
let pd_dark_second = 1e9
meas tran vc_first find v(xheld.vc) at=$&t_first
meas tran vc_second find v(xheld.vc) at=$&t_second
meas tran pd_first find v(pd) at=$&t_first
meas tran pd_second find v(pd) at=$&t_second
meas tran pd_dark_first find v(pd_dark) at=$&t_dark
meas tran pd_dark_second find v(pd_dark) at=$&t_dark_end

* a measure that found no sample leaves its 1e9 behind
if vc_first + vc_second + pd_first + pd_second + pd_dark_first + pd_dark_second > 1e8
  echo "Error: a level was not sampled"
else
  let dark_fall_mv = 1e3*(pd_dark_first - pd_dark_second)
  let vc_droop_mv = 1e3*(vc_first - vc_second)
  let pd_repeat_mv = 1e3*(pd_second - pd_first)
  echo "vc_stored_v = $&vc_first"
  echo "pd_reset_v = $&pd_dark_first"
  echo "pd_repeat_mv = $&pd_repeat_mv"
  echo "dark_fall_mv = $&dark_fall_mv"

  * vc couples to pd through the follower, so its two readings compare only at the same pd
  if abs(pd_repeat_mv) > 0.01
    echo "Error: pd differs by $&pd_repeat_mv mV at the two readings of vc"
  else
    echo "vc_droop_mv = $&vc_droop_mv"
  end
end
.endc
.end
