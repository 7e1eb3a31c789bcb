* Row drive of the whole-column benches: the co-simulated sequencer through kit buffers
* A deck sets the sequencer's .model (its d_cosim image) and the node exposure_select.

* sequencer with its own 6 MHz clock, released from reset at 5 us; its first rising clock edge after that
* starts row 0
vrelease release 0 pwl(0 0 5u 0 5.001u {vdd})
abridge_in [exposure_select release] [exposure_select_d release_d] bridge_in
.model bridge_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
asequencer [exposure_select_d release_d] [s_d cmp_hi_d cmp_lo_d pre_d cmp_en_d stb_p_d stb_m_d latch_rst_n_d
+ rs_d az_d rst_n_d idle_rst_n_d] sequencer
abridge_out [s_d cmp_hi_d cmp_lo_d pre_d cmp_en_d stb_p_d stb_m_d latch_rst_n_d rs_d az_d rst_n_d idle_rst_n_d]
+ [s_in cmp_hi_in cmp_lo_in pre_in cmp_en_in stb_p_in stb_m_in latch_rst_n_in rs_in az_in rst_n_in idle_rst_n_in]
+ bridge_out
* Every line reaches ngspice 2.5 us after the sequencer changes it, longer than the largest time step, so
* d_cosim never has to cut a step that has passed a sequencer event (Icarus cannot step back in time).
.param line_delay = 2.5u
* Lines start low until the sequencer first drives them, which holds both photodiodes in reset.
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=10n t_fall=10n

* kit buffers drive the column
xbuf_s s_in vss vss vdd_drive vdd_drive s sky130_fd_sc_hd__buf_1
xbuf_hi cmp_hi_in vss vss vdd_drive vdd_drive cmp_hi sky130_fd_sc_hd__buf_1
xbuf_lo cmp_lo_in vss vss vdd_drive vdd_drive cmp_lo sky130_fd_sc_hd__buf_1
xbuf_pre pre_in vss vss vdd_drive vdd_drive pre sky130_fd_sc_hd__buf_1
xbuf_en cmp_en_in vss vss vdd_drive vdd_drive cmp_en sky130_fd_sc_hd__buf_1
xbuf_stbp stb_p_in vss vss vdd_drive vdd_drive stb_p sky130_fd_sc_hd__buf_1
xbuf_stbm stb_m_in vss vss vdd_drive vdd_drive stb_m sky130_fd_sc_hd__buf_1
xbuf_lrst latch_rst_n_in vss vss vdd_drive vdd_drive latch_rst_n sky130_fd_sc_hd__buf_1
xbuf_rs rs_in vss vss vdd_drive vdd_drive rs sky130_fd_sc_hd__buf_1
xbuf_az az_in vss vss vdd_drive vdd_drive az sky130_fd_sc_hd__buf_1
xbuf_rst rst_n_in vss vss vdd_drive vdd_drive rst_n sky130_fd_sc_hd__buf_1
xbuf_idle idle_rst_n_in vss vss vdd_drive vdd_drive idle_rst_n sky130_fd_sc_hd__buf_4

* breakpoints 40 ns before every line edge
* The first step after a long quiet one ends up at 2*trtol*reltol of it, where the truncation test
* cannot see a jump, and a closed kit latch could land in its other state there. These corners keep
* the step that ends on a line edge short. Icarus rounds the half clock to its 1 ps precision, so
* they follow its period and not tclk, which parts from it by 32 ns over the scene. Row 0 starts at
* the first rising clock edge after the release, and every edge of a row falls on the same clocks.
.param half_clock = {floor(1e6/12 + 0.5)*1p}
.param clock = {2*half_clock}
.param row = {50*clock}
.param first_edge = {line_delay + (2*floor(5u/clock) + 1)*half_clock - 40n}
* ngspice lands on the start and both ends of a pulse's rise but can miss the start of its fall, so
* each source marks three edges
vbreak_select breakpoints_select 0 pulse(0 1 {first_edge} {4*clock} {1.5*clock} {1.5*clock} {row})
vbreak_plus breakpoints_plus 0 pulse(0 1 {first_edge + 14.5*clock} {2*clock} {0.25*clock} {0.25*clock} {row})
vbreak_minus breakpoints_minus 0 pulse(0 1 {first_edge + 20*clock} {7.5*clock} {clock} {clock} {row})
vbreak_zero breakpoints_zero 0 pulse(0 1 {first_edge + 30*clock} {clock} {3*clock} {3*clock} {row})
vbreak_reset breakpoints_reset 0 pulse(0 1 {first_edge + 38*clock} {clock} {2*clock} {2*clock} {row})
