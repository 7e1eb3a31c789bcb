Referred thresholds from slow vcomp ramps through two comparisons near plus and minus 100 mV
.param frame_period = 2m
.param cpd = 22f
.param tclk = {1/6e6}
* each row holds a 400 mV ramp of vcomp at 0.5 mV/us, with the photocurrent off
.param ramp = 800u
.param span = 0.2
.param row_length = {50*tclk + ramp}
.param period = {frame_period + row_length}
.param row_start = 20u
* integrated drops: frame 2 is darker than frame 1 by 100 mV, frame 3 brighter than frame 2 by 100 mV
.param drop0 = 0.25
.param drop1 = 0.25
.param drop2 = 0.15
.param drop3 = 0.25

.include benches/supplies.spice

* the rest level carries the ramp: down by span at clock 2, up through 2 span from clock 5, back at its end
vramp_down ramp_a rest_source pulse(0 {-span} {row_start + 2*tclk} 1n 1n {3*tclk + ramp} {period})
vramp_up ramp_b ramp_a pulse(0 {2*span} {row_start + 5*tclk} {ramp} 1n 1n {period})
rrest_ramp ramp_b vcomp_rest_ramped 500
xcol vdd vss ibias vref vcomp_rest_ramped vcomp_hi vcomp_lo pd pd_idle rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus column
cload_dds dds_out 0 1p

* row lines: no threshold steps and no strobes, the comparator works through the whole ramp
vs_in s_in 0 pulse(0 {vdd} {row_start} 1n 1n {38*tclk + ramp} {period})
vlow_in cmp_lo_in 0 0
vpre_in pre_in 0 pulse(0 {vdd} {row_start + 4*tclk} 1n 1n {tclk} {period})
ven_in cmp_en_in 0 pulse(0 {vdd} {row_start + 4*tclk} 1n 1n {tclk + ramp} {period})
vlrst_in latch_rst_n_in 0 pwl(0 0 {row_start/2} 0 {row_start/2 + 1n} {vdd})
vrs_in rs_in 0 pulse(0 {vdd} {row_start} 1n 1n {row_length} {period})
vaz_in az_in 0 pulse(0 {vdd} {row_start + ramp + 31*tclk} 1n 1n {6*tclk} {period})
vrst_in rst_n_in 0 pulse({vdd} 0 {row_start + ramp + 39*tclk} 1n 1n {4*tclk} {period})
vidle_in idle_rst_n_in 0 pulse({vdd} 0 {row_start + row_length + 39*tclk} 1n 1n {4*tclk} {period})
* every photodiode is held in reset for the first microsecond, so no operating point starts it below ground
vpower_up power_up_n 0 pwl(0 0 1u 0 {1u + 1n} {vdd})

xbuf_s s_in vss vss vdd_drive vdd_drive s sky130_fd_sc_hd__buf_2
xbuf_hi cmp_lo_in vss vss vdd_drive vdd_drive cmp_hi sky130_fd_sc_hd__buf_2
xbuf_lo cmp_lo_in vss vss vdd_drive vdd_drive cmp_lo sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vss vss vdd_drive vdd_drive pre sky130_fd_sc_hd__buf_2
xbuf_en cmp_en_in vss vss vdd_drive vdd_drive cmp_en sky130_fd_sc_hd__buf_2
xbuf_stbp cmp_lo_in vss vss vdd_drive vdd_drive stb_p sky130_fd_sc_hd__buf_2
xbuf_stbm cmp_lo_in vss vss vdd_drive vdd_drive stb_m sky130_fd_sc_hd__buf_2
xbuf_lrst latch_rst_n_in vss vss vdd_drive vdd_drive latch_rst_n sky130_fd_sc_hd__buf_2
xbuf_rs rs_in vss vss vdd_drive vdd_drive rs sky130_fd_sc_hd__buf_2
xbuf_az az_in vss vss vdd_drive vdd_drive az sky130_fd_sc_hd__buf_2
xbuf_rst rst_n_in power_up_n vss vss vdd_drive vdd_drive rst_n sky130_fd_sc_hd__and2_1
xbuf_idle idle_rst_n_in power_up_n vss vss vdd_drive vdd_drive idle_rst_n sky130_fd_sc_hd__and2_4

.include cells/column.spice

* photocurrent of frame k flows from the end of the reset in frame k-1 to the start of row k
.param scale = {cpd/frame_period}
.param on = {row_start + ramp + 43*tclk}
iphoto pd 0 pwl(0 {drop0*scale} {row_start} {drop0*scale} {row_start + 1n} 0 {on} 0
+ {on + 1n} {drop1*scale} {row_start + period} {drop1*scale} {row_start + period + 1n} 0 {on + period} 0
+ {on + period + 1n} {drop2*scale} {row_start + 2*period} {drop2*scale} {row_start + 2*period + 1n} 0
+ {on + 2*period} 0
+ {on + 2*period + 1n} {drop3*scale} {row_start + 3*period} {drop3*scale} {row_start + 3*period + 1n} 0)

.tran 100n {row_start + 3*period + row_length} 0 2u

.control
save v(vdd) v(rs) v(pd) v(az) v(vcomp_rest) v(vcomp_hi) v(xcol.vcomp) v(xcol.cmp_out)
run
let vcomp = v(xcol.vcomp)
let cmp_out = v(xcol.cmp_out)
write threshold.raw v(vdd) v(rs) v(pd) v(az) v(vcomp_rest) v(vcomp_hi) vcomp cmp_out
.endc
.end
