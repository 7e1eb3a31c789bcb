Precharge of col_cmp to the replica level after comparisons that read 1 and 0
.param tclk = {1/6e6}
* the sequencer precharges for three clocks at clocks 4 and 17
.param pre_clocks = 3
.param cpd = 22f

.include benches/supplies.spice

.include cells/column.spice
xcol vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo pd pd_idle rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus column
.include benches/load_gates.spice
xgates_col vss xcol.xidle.xrows.vc xcol.xstage.replica_drain load_start load_gate_start
cload_dds dds_out 0 1p

* Row selected and the DDS sampling throughout, as in a row's comparisons, with the photodiodes held in
* reset, so that vc keeps the level stored at auto-zero. The pixel itself takes col_cmp to where a
* comparison leaves it: with vcomp at vcomp_hi in row 1 it reads 1 and pulls col_cmp to ground, with
* vcomp at vcomp_lo in row 2 it reads 0 and the load lifts col_cmp towards vdd. Each judged precharge
* returns vcomp to rest, so the pixel sinks exactly the load current and col_cmp must settle on the
* replica level.
.param zero = 1u
.param row1 = {zero + 50*tclk}
.param row2 = {row1 + 50*tclk}
vrs_in rs_in 0 {vdd}
vrst_in rst_n_in 0 0
vidle_in idle_rst_n_in 0 {vdd}
vaz_in az_in 0 pwl(0 0 {zero + 31*tclk} 0 {zero + 31*tclk + 1n} {vdd} {zero + 37*tclk} {vdd}
+ {zero + 37*tclk + 1n} 0)
ven_in cmp_en_in 0 pwl(0 0 {row1 + 4*tclk} 0 {row1 + 4*tclk + 1n} {vdd})
vs_in s_in 0 {vdd}
vlrst_in latch_rst_n_in 0 0
vhi_in cmp_hi_in 0 pwl(0 0 {row1 + 4*tclk} 0 {row1 + 4*tclk + 1n} {vdd} {row1 + 17*tclk} {vdd}
+ {row1 + 17*tclk + 1n} 0)
vlo_in cmp_lo_in 0 pwl(0 0 {row2 + 4*tclk} 0 {row2 + 4*tclk + 1n} {vdd} {row2 + 17*tclk} {vdd}
+ {row2 + 17*tclk + 1n} 0)
vidle_strobe strobe_in 0 0
vpre_in pre_in 0 pwl(0 0 {row1 + 4*tclk} 0 {row1 + 4*tclk + 1n} {vdd} {row1 + (4 + pre_clocks)*tclk} {vdd}
+ {row1 + (4 + pre_clocks)*tclk + 1n} 0 {row1 + 17*tclk} 0 {row1 + 17*tclk + 1n} {vdd} {row1 + (17 + pre_clocks)*tclk} {vdd}
+ {row1 + (17 + pre_clocks)*tclk + 1n} 0 {row2 + 4*tclk} 0 {row2 + 4*tclk + 1n} {vdd} {row2 + (4 + pre_clocks)*tclk} {vdd}
+ {row2 + (4 + pre_clocks)*tclk + 1n} 0 {row2 + 17*tclk} 0 {row2 + 17*tclk + 1n} {vdd} {row2 + (17 + pre_clocks)*tclk} {vdd}
+ {row2 + (17 + pre_clocks)*tclk + 1n} 0)

xbuf_s s_in vss vss vdd_drive vdd_drive s sky130_fd_sc_hd__buf_2
xbuf_hi cmp_hi_in vss vss vdd_drive vdd_drive cmp_hi sky130_fd_sc_hd__buf_2
xbuf_lo cmp_lo_in vss vss vdd_drive vdd_drive cmp_lo sky130_fd_sc_hd__buf_2
xbuf_pre pre_in vss vss vdd_drive vdd_drive pre sky130_fd_sc_hd__buf_2
xbuf_en cmp_en_in vss vss vdd_drive vdd_drive cmp_en sky130_fd_sc_hd__buf_2
xbuf_stbp strobe_in vss vss vdd_drive vdd_drive stb_p sky130_fd_sc_hd__buf_2
xbuf_stbm strobe_in vss vss vdd_drive vdd_drive stb_m sky130_fd_sc_hd__buf_2
xbuf_lrst latch_rst_n_in vss vss vdd_drive vdd_drive latch_rst_n sky130_fd_sc_hd__buf_2
xbuf_rs rs_in vss vss vdd_drive vdd_drive rs sky130_fd_sc_hd__buf_2
xbuf_az az_in vss vss vdd_drive vdd_drive az sky130_fd_sc_hd__buf_2
xbuf_rst rst_n_in vss vss vdd_drive vdd_drive rst_n sky130_fd_sc_hd__buf_2
xbuf_idle idle_rst_n_in vss vss vdd_drive vdd_drive idle_rst_n sky130_fd_sc_hd__buf_2

* test current into col_cmp for its capacitance, at the operating point
iline 0 xcol.col_cmp dc 0 ac 1

.tran 1n {row2 + (18 + pre_clocks)*tclk}

.control
set num_threads=1
run
let tclk = 1/6e6
let half = v(vdd)[0]/2
let low_before = 1u + 67*tclk - 10n
let high_before = 1u + 117*tclk - 10n
meas tran vaz_low find v(xcol.xstage.vaz) at=$&low_before
meas tran start_low find v(xcol.col_cmp) at=$&low_before
meas tran end_low find v(xcol.col_cmp) when v(pre)=$&half fall=2
meas tran vaz_high find v(xcol.xstage.vaz) at=$&high_before
meas tran start_high find v(xcol.col_cmp) at=$&high_before
meas tran end_high find v(xcol.col_cmp) when v(pre)=$&half fall=4

* load bias lines and the active pixel's vc
meas tran vbp_start_high_v find v(xcol.vbp) at=$&high_before
meas tran vbp_end_high_v find v(xcol.vbp) when v(pre)=$&half fall=4
meas tran vc_end_low_v find v(xcol.xpix.vc) when v(pre)=$&half fall=2
meas tran load_gate_v find v(xcol.xidle.xrows.vc) at=$&low_before
meas tran vc_end_high_v find v(xcol.xpix.vc) when v(pre)=$&half fall=4
let vbp_step_high_mv = 1000*(vbp_end_high_v - vbp_start_high_v)
let vc_memory_mv = 1000*(vc_end_high_v - vc_end_low_v)

let from_low_mv = 1000*(end_low - vaz_low)
let from_high_mv = 1000*(end_high - vaz_high)
let memory_mv = 1000*(end_high - end_low)
let error_mv = max(abs(from_low_mv), abs(from_high_mv))
echo "start_low = $&start_low"
echo "start_high = $&start_high"
echo "from_low_mv = $&from_low_mv"
echo "from_high_mv = $&from_high_mv"
echo "memory_mv = $&memory_mv"
echo "error_mv = $&error_mv"
echo "vbp_step_high_mv = $&vbp_step_high_mv"
echo "vc_memory_mv = $&vc_memory_mv"
echo "load_gate_v = $&load_gate_v"

ac lin 1 20meg 20meg
let line_pf = 1e12*imag(1/v(xcol.col_cmp))/(2*pi*20e6)
echo "line_pf = $&line_pf"
.endc
.end
