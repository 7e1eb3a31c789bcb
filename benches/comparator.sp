Comparator chain, one active row per frame: pixel, column load, stage and latches

.param clk={1/6e6}
.param frame=2m
.param vcomp_rest=0.3
* threshold step, 100 mV times the follower gain at typical
.param dvreject=0.084
.param row_end={51*clk}
.param stop={5*frame+row_end}

* First guesses of the photocurrents. The control section scales them to this
* corner's photodiode before the measured run.
.param light_ref=3.32p
.param light_140=1.74p
.param light_60=2.64p

* supplies
vdd vdd 0 {vdd}
vstage vdd_stage 0 {vdd}

* column bias, 1 uA drawn out of the column
ibias_source ibias 0 1u
xbias vdd 0 ibias col_aps vbn vbp vbnc vbpc column_bias

* row controls, one active row per frame starting at 0, edges through kit buffers
* Row 0 only resets the photodiode and row 1 stores the reference level, so the
* compared rows are 2 to 5.
vrs_source rs_in 0 pwl(0 0 1n {vdd} {50*clk} {vdd} {50*clk+1n} 0 {frame} 0) r=0
vaz_source az_in 0 pwl(0 0 {31*clk} 0 {31*clk+1n} {vdd} {37*clk} {vdd} {37*clk+1n} 0 {frame} 0) r=0
vrst_source rst_in 0 pwl(0 {vdd} {39*clk} {vdd} {39*clk+1n} 0 {43*clk} 0 {43*clk+1n} {vdd} {frame} {vdd}) r=0
vpre_source pre_in 0 pwl(0 0 {4*clk} 0 {4*clk+1n} {vdd} {7*clk} {vdd} {7*clk+1n} 0
+ {17*clk} 0 {17*clk+1n} {vdd} {20*clk} {vdd} {20*clk+1n} 0 {frame} 0) r=0
ven_source en_in 0 pwl(0 0 {4*clk} 0 {4*clk+1n} {vdd} {30*clk} {vdd} {30*clk+1n} 0 {frame} 0) r=0
* strobes close on the falling clock edge, half a clock before pre or cmp_en moves the stage output
vstbp_source stbp_in 0 pwl(0 0 {14.5*clk} 0 {14.5*clk+1n} {vdd} {16.5*clk} {vdd} {16.5*clk+1n} 0 {frame} 0) r=0
vstbm_source stbm_in 0 pwl(0 0 {27.5*clk} 0 {27.5*clk+1n} {vdd} {29.5*clk} {vdd} {29.5*clk+1n} 0 {frame} 0) r=0
vload_rst_source load_rst_in 0 pwl(0 {vdd} {1m} {vdd} {1m+1n} 0 {1m+4*clk} 0 {1m+4*clk+1n} {vdd} {frame} {vdd}) r=0
vlatch_rst_source latch_rst_in 0 pwl(0 0 0.5u 0 {0.5u+1n} {vdd})
xbuf_rs rs_in 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2
xbuf_az az_in 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xbuf_rst rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
xbuf_pre pre_in 0 0 vdd vdd pre sky130_fd_sc_hd__buf_2
xbuf_en en_in 0 0 vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xbuf_stbp stbp_in 0 0 vdd vdd stb_p sky130_fd_sc_hd__buf_2
xbuf_stbm stbm_in 0 0 vdd vdd stb_m sky130_fd_sc_hd__buf_2
xbuf_load_rst load_rst_in 0 0 vdd vdd load_rst_n sky130_fd_sc_hd__buf_2
xbuf_latch_rst latch_rst_in 0 0 vdd vdd latch_rst_n sky130_fd_sc_hd__buf_2

* vcomp steps to +dVreject at 4, -dVreject at 17 and back at 30, through 1 kOhm
vcomp_source vcomp_in 0 pwl(0 {vcomp_rest} {4*clk} {vcomp_rest} {4*clk+2n} {vcomp_rest+dvreject}
+ {17*clk} {vcomp_rest+dvreject} {17*clk+2n} {vcomp_rest-dvreject}
+ {30*clk} {vcomp_rest-dvreject} {30*clk+2n} {vcomp_rest} {frame} {vcomp_rest}) r=0
rcomp vcomp_in vcomp 1k

* photocurrent, changed just after each reset
iphoto pd 0 pwl(0 {light_ref} {44*clk} {light_ref} {44*clk+1u} {light_ref}
+ {frame+44*clk} {light_ref} {frame+44*clk+1u} {light_140}
+ {2*frame+44*clk} {light_140} {2*frame+44*clk+1u} {light_ref}
+ {3*frame+44*clk} {light_ref} {3*frame+44*clk+1u} {light_60}
+ {4*frame+44*clk} {light_60} {4*frame+44*clk+1u} {light_ref})

* column: active pixel, 239 idle pixels, comparator
xactive vdd 0 pd rst_n rs az vcomp col_aps col_cmp pixel
xidle vdd 0 pd_idle load_rst_n 0 0 vcomp col_aps col_cmp load_rows
xload vdd 0 col_cmp vbp vbpc comparator_load
xstage vdd_stage 0 col_cmp pre cmp_en vbp vbpc vbn cmp_out comparator_stage
xlatch_plus cmp_out stb_p latch_rst_n 0 0 vdd vdd c_plus sky130_fd_sc_hd__dlrtp_1
xlatch_minus cmp_out stb_m latch_rst_n 0 0 vdd vdd c_minus sky130_fd_sc_hd__dlrtp_1

* The idle pixels are never auto-zeroed here, so their gates start at a typical trip level.
.ic v(xidle.xrows.vc)=0.62

* stage copy for the static trip point, col_cmp ramped slowly through 1 kOhm
vtrip_source trip_in 0 pwl(0 0.45 {frame} 0.45 {2*frame} 0.8)
rtrip trip_in trip_col 1k
xtrip vdd 0 trip_col 0 vdd vbp vbpc vbn trip_out comparator_stage
xtrip_latch_plus trip_out 0 latch_rst_n 0 0 vdd vdd trip_plus sky130_fd_sc_hd__dlrtp_1
xtrip_latch_minus trip_out 0 latch_rst_n 0 0 vdd vdd trip_minus sky130_fd_sc_hd__dlrtp_1

.csparam clk={clk}
.csparam frame={frame}
.csparam supply={vdd}
.csparam light_ref={light_ref}
.csparam light_140={light_140}
.tran 2n {stop} 0 1u

.control
set num_threads=1
save v(pd) v(col_aps) v(col_cmp) v(cmp_out) v(c_plus) v(c_minus) i(vstage) v(trip_col) v(trip_out)

* Two short runs up to row 2 scale the photocurrents so that the reference level
* sits 0.25 V below reset with steps of 140 and 60 mV at this corner. The darkest
* frame keeps at least 0.1 pA because the junction leakage alone can drop the
* photodiode further than that at 70 C.
let t_calibration = 2*frame + 51*clk
let light_ref_now = light_ref
let light_140_now = light_140
repeat 2
  tran 2n $&t_calibration 0 1u
  define value_at(signal, instant) mean((time eq vecmin((time ge instant)*time + (time lt instant)*1))*signal)*length(time)
  let level_ref = value_at(v(pd), frame + 17*clk)
  let level_140 = value_at(v(pd), 2*frame + 17*clk)
  undefine value_at
  let slope = (level_140 - level_ref)/(light_ref_now - light_140_now)
  let light_ref_now = light_ref_now + (0.25 - (supply - level_ref))/slope
  let light_140_now = max(light_ref_now - 0.14/slope, 0.1e-12)
  let light_ref_now = light_140_now + 0.14/slope
  let light_60_now = light_ref_now - 0.06/slope
  alterparam light_ref = $&light_ref_now
  alterparam light_140 = $&light_140_now
  alterparam light_60 = $&light_60_now
  reset
end
run

* ngspice binds a defined function to the plot it was defined in
define value_at(signal, instant) mean((time eq vecmin((time ge instant)*time + (time lt instant)*1))*signal)*length(time)
let rail = supply/2
let band = 0.1
let stage_charge = -integ(i(vstage))

* photodiode and follower output at each C+ strobe, rows 1 to 5
let pd_level = vector(6)
let aps_level = vector(6)
let k = 1
while k le 5
  let pd_level[k] = value_at(v(pd), k*frame + 17*clk)
  let aps_level[k] = value_at(v(col_aps), k*frame + 17*clk)
  let k = k + 1
end

* follower gain across the +140 mV step, and the dVreject it gives
let asf = (aps_level[2] - aps_level[1])/(pd_level[2] - pd_level[1])
echo "asf = $&asf"
let dvreject_mv = floor(100*asf + 0.5)
echo "dvreject_mv = $&dvreject_mv"

* rows 2 to 5 compare against the level stored in the row before
let errors = 0
let worst_140 = 0
let stage_sum = 0
let k = 2
foreach case dark140 bright140 dark60 bright60
  let step = pd_level[k] - pd_level[k-1]
  let expected_plus = step gt -band
  let expected_minus = step gt band
  let t_plus = k*frame + 4*clk
  let t_minus = k*frame + 17*clk
  let t_end = k*frame + 30*clk

  * latched results half a clock after each strobe falls
  let result_plus = value_at(v(c_plus), t_minus + 0.5*clk) gt rail
  let result_minus = value_at(v(c_minus), t_end + 0.5*clk) gt rail
  let errors = errors + (result_plus ne expected_plus) + (result_minus ne expected_minus)

  * time from each vcomp step to the last instant cmp_out sat on the wrong side
  let window = (time ge t_plus) & (time le t_minus)
  let wrong = (expected_plus & (v(cmp_out) lt rail)) | ((1 - expected_plus) & (v(cmp_out) gt rail))
  let last_wrong = vecmax(wrong*window*time)
  let decision_plus = 1e6*max(0, last_wrong - t_plus)
  let window = (time ge t_minus) & (time le t_end)
  let wrong = (expected_minus & (v(cmp_out) lt rail)) | ((1 - expected_minus) & (v(cmp_out) gt rail))
  let last_wrong = vecmax(wrong*window*time)
  let decision_minus = 1e6*max(0, last_wrong - t_minus)
  if k le 3
    let worst_140 = max(worst_140, max(decision_plus, decision_minus))
  end

  let stage_sum = stage_sum + (value_at(stage_charge, t_end) - value_at(stage_charge, t_plus))/(t_end - t_plus)

  let step_mv = 1000*step
  echo "step_{$case}_mv = $&step_mv"
  echo "c_plus_{$case} = $&result_plus"
  echo "c_minus_{$case} = $&result_minus"
  echo "decision_plus_{$case}_us = $&decision_plus"
  echo "decision_minus_{$case}_us = $&decision_minus"
  let k = k + 1
end
echo "wrong_decisions = $&errors"
echo "compare_140_us = $&worst_140"
let stage_current_ua = 1e6*stage_sum/4
echo "stage_current_ua = $&stage_current_ua"

* static trip of the stage copy against the auto-zero level of row 5
let az_level = value_at(v(col_cmp), 5*frame + 36.9*clk)
let window = (time ge frame) & (time le 2*frame)
let low = v(trip_out) lt rail
let trip_level = vecmin(window*low*v(trip_col) + (1 - window*low)*10)
let trip_offset_mv = 1000*(trip_level - az_level)
echo "trip_offset_mv = $&trip_offset_mv"
.endc
.end
