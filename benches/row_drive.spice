* Row drive for the short benches: the active row's lines once a frame, kit buffers into the column

.param tclk = {1/6e6}
.param frame = {frame_period}
.param row = {50*tclk}
.param row_start = 20u

* exposure in rows, the whole frame unless a bench sets it
* A shorter exposure holds each row in reset from the end of its read until clock 43 of the row slot that
* lies the exposure before its next read. A bench whose exposure fills the frame keeps the hold source at
* vdd, so its lines are exactly those of a frame with no hold.
.param exposure = {frame/row}
.param held = {exposure*row < frame - 1n ? 1 : 0}
.param hold_low = {held ? 0 : vdd}
.param hold_width = {max(frame - exposure*row - 7*tclk, tclk)}
.param release = {row_start + frame - exposure*row + 43*tclk}
* photocurrents that set a level take it over this time
.param exposure_time = {held ? exposure*row : frame}

* row timing, in clocks from row_start; frame 0 stores an unreset level and frames 0 and 1 are blanked
vs_in s_in 0 pulse(0 {vdd} {row_start} 1n 1n {38*tclk} {frame})
vhi_in cmp_hi_in 0 pulse(0 {vdd} {row_start + 4*tclk} 1n 1n {13*tclk} {frame})
vlo_in cmp_lo_in 0 pulse(0 {vdd} {row_start + 17*tclk} 1n 1n {13*tclk} {frame})
vpre_high pre_high 0 pulse(0 {vdd} {row_start + 4*tclk} 1n 1n {3*tclk} {frame})
vpre_low pre_low 0 pulse(0 {vdd} {row_start + 17*tclk} 1n 1n {3*tclk} {frame})
ven_in cmp_en_in 0 pulse(0 {vdd} {row_start + 4*tclk} 1n 1n {26*tclk} {frame})
vstbp_in stb_p_in 0 pulse(0 {vdd} {row_start + 2*frame + 14.5*tclk} 1n 1n {2*tclk} {frame})
vstbm_in stb_m_in 0 pulse(0 {vdd} {row_start + 2*frame + 27.5*tclk} 1n 1n {2*tclk} {frame})
vlrst_in latch_rst_n_in 0 pwl(0 0 {row_start/2} 0 {row_start/2 + 1n} {vdd})
* rs falls 5 ns before the row ends, so a bench whose frame is one row (supply) has no edge pair on one instant
vrs_in rs_in 0 pulse(0 {vdd} {row_start} 1n 1n {50*tclk - 5n} {frame})
vaz_in az_in 0 pulse(0 {vdd} {row_start + 31*tclk} 1n 1n {6*tclk} {frame})
vrst_in rst_n_in 0 pulse({vdd} 0 {row_start + 39*tclk} 1n 1n {4*tclk} {frame})
vidle_in idle_rst_n_in 0 pulse({vdd} 0 {row_start + 89*tclk} 1n 1n {4*tclk} {frame})
vhold_in hold_n_in 0 pulse({vdd} {hold_low} {row_start + 50*tclk} 1n 1n {hold_width} {frame})
vhold_idle_in hold_idle_n_in 0 pulse({vdd} {hold_low} {row_start + 100*tclk} 1n 1n {hold_width} {frame})

* breakpoints 40 ns before every line edge
* A quiet step that ends on a line edge is followed by one at 2*trtol*reltol of it, where the truncation
* test cannot see a jump, and a closed kit latch can land in its other state there. These corners come
* 40 ns before every edge of the row, so no step that ends on an edge is longer than that. ngspice lands
* on the start and both ends of a pulse's rise but can miss the start of its fall, so each source marks
* three edges.
.param lead = 40n
vbreak_select breakpoints_select 0 pulse(0 1 {row_start - lead} {4*tclk} {1.5*tclk} {1.5*tclk} {frame})
vbreak_plus breakpoints_plus 0 pulse(0 1 {row_start + 14.5*tclk - lead} {2*tclk} {0.25*tclk} {0.25*tclk} {frame})
vbreak_minus breakpoints_minus 0 pulse(0 1 {row_start + 20*tclk - lead} {7.5*tclk} {tclk} {tclk} {frame})
vbreak_zero breakpoints_zero 0 pulse(0 1 {row_start + 30*tclk - lead} {tclk} {3*tclk} {3*tclk} {frame})
vbreak_reset breakpoints_reset 0 pulse(0 1 {row_start + 38*tclk - lead} {tclk} {2*tclk} {2*tclk} {frame})
vbreak_idle breakpoints_idle 0 pulse(0 1 {row_start + 50*tclk - 5n - lead} {39*tclk + 5n} {2*tclk} {2*tclk} {frame})
* corners every half clock while the comparator decides under closed latches
* A closed kit latch changed state after a quiet step of 266 ns between the end of the precharge and the
* plus strobe, so the steps inside both comparisons are held to half a clock.
vbreak_compare breakpoints_compare 0 pwl(0 0 {7.5*tclk} 1 {8*tclk} 0 {8.5*tclk} 1 {9*tclk} 0 {9.5*tclk} 1
+ {10*tclk} 0 {10.5*tclk} 1 {11*tclk} 0 {11.5*tclk} 1 {12*tclk} 0 {12.5*tclk} 1 {13*tclk} 0 {13.5*tclk} 1
+ {14*tclk} 0 {20.5*tclk} 1 {21*tclk} 0 {21.5*tclk} 1 {22*tclk} 0 {22.5*tclk} 1 {23*tclk} 0 {23.5*tclk} 1
+ {24*tclk} 0 {24.5*tclk} 1 {25*tclk} 0 {25.5*tclk} 1 {26*tclk} 0 {26.5*tclk} 1 {27*tclk} 0 {frame} 0) td={row_start} r=0
* the start of the load row's hold, and both releases
vbreak_hold breakpoints_hold 0 pulse(0 1 {row_start + 100*tclk - lead} {row} {tclk} {tclk} {frame})
vbreak_release breakpoints_release 0 pulse(0 1 {release - lead} {row} {0.5*tclk} {0.5*tclk} {frame})

* every photodiode is held in reset for the first microsecond, so no operating point starts it below ground
vpower_up power_up_n 0 pwl(0 0 1u 0 {1u + 1n} {vdd})

* kit buffers drive the column
xbuf_s s_in vss vss vdd_drive vdd_drive s sky130_fd_sc_hd__buf_2
xbuf_hi cmp_hi_in vss vss vdd_drive vdd_drive cmp_hi sky130_fd_sc_hd__buf_2
xbuf_lo cmp_lo_in vss vss vdd_drive vdd_drive cmp_lo sky130_fd_sc_hd__buf_2
xbuf_pre pre_high pre_low vss vss vdd_drive vdd_drive pre sky130_fd_sc_hd__or2_2
xbuf_en cmp_en_in vss vss vdd_drive vdd_drive cmp_en sky130_fd_sc_hd__buf_2
xbuf_stbp stb_p_in vss vss vdd_drive vdd_drive stb_p sky130_fd_sc_hd__buf_2
xbuf_stbm stb_m_in vss vss vdd_drive vdd_drive stb_m sky130_fd_sc_hd__buf_2
xbuf_lrst latch_rst_n_in vss vss vdd_drive vdd_drive latch_rst_n sky130_fd_sc_hd__buf_2
xbuf_rs rs_in vss vss vdd_drive vdd_drive rs sky130_fd_sc_hd__buf_2
xbuf_az az_in vss vss vdd_drive vdd_drive az sky130_fd_sc_hd__buf_2
xbuf_rst rst_n_in hold_n_in power_up_n vss vss vdd_drive vdd_drive rst_n sky130_fd_sc_hd__and3_1
xbuf_idle idle_rst_n_in hold_idle_n_in power_up_n vss vss vdd_drive vdd_drive idle_rst_n sky130_fd_sc_hd__and3_4
