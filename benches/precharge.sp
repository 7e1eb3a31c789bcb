Precharge of col_cmp to the replica level from a low and a high start
.param tclk = {1/6e6}
.param cpd = 22f

.include benches/supplies.spice

.include cells/column.spice
xcol vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo pd pd_idle rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus column
cload_dds dds_out 0 1p

* Row selected throughout with the photodiodes held in reset, so vc keeps the level stored at
* auto-zero and the pixel sinks exactly the load current.
vrs_in rs_in 0 {vdd}
vrst_in rst_n_in 0 0
vidle_in idle_rst_n_in 0 {vdd}
vaz_in az_in 0 pwl(0 0 2u 0 {2u + 1n} {vdd} 3u {vdd} {3u + 1n} 0)
ven_in cmp_en_in 0 pwl(0 0 4u 0 {4u + 1n} {vdd})
vs_in s_in 0 0
vlow_in cmp_lo_in 0 0
vlrst_in latch_rst_n_in 0 0

* col_cmp pulled to 0.2 V, released into one precharge clock, then pulled to vdd and released
.param low_release = 5u
.param high_release = 8u
vlow_force low_force_in 0 pwl(0 0 4u 0 {4u + 1n} {vdd} {low_release} {vdd} {low_release + 1n} 0)
vhigh_force high_force_in 0 pwl(0 {vdd} 7u {vdd} {7u + 1n} 0 {high_release} 0 {high_release + 1n} {vdd})
vpre_in pre_in 0 pwl(0 0 {low_release} 0 {low_release + 1n} {vdd} {low_release + tclk} {vdd}
+ {low_release + tclk + 1n} 0 {high_release} 0 {high_release + 1n} {vdd} {high_release + tclk} {vdd}
+ {high_release + tclk + 1n} 0)
vlow_level low_level 0 0.2
xforce_low col_cmp_forced low_force low_level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xforce_high col_cmp_forced high_force vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vprobe col_cmp_forced xcol.col_cmp 0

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
xbuf_rst rst_n_in vss vss vdd_drive vdd_drive rst_n sky130_fd_sc_hd__buf_2
xbuf_idle idle_rst_n_in vss vss vdd_drive vdd_drive idle_rst_n sky130_fd_sc_hd__buf_2
xbuf_low low_force_in vss vss vdd_drive vdd_drive low_force sky130_fd_sc_hd__buf_2
xbuf_high high_force_in vss vss vdd_drive vdd_drive high_force sky130_fd_sc_hd__buf_2

.tran 1n 9u

.control
set num_threads=1
run
let tclk = 1/6e6
let half = v(vdd)[0]/2
meas tran vaz_low find v(xcol.xstage.vaz) at=4.99u
meas tran start_low find v(xcol.col_cmp) at=4.99u
meas tran end_low find v(xcol.col_cmp) when v(pre)=$&half fall=1
meas tran vaz_high find v(xcol.xstage.vaz) at=7.99u
meas tran start_high find v(xcol.col_cmp) at=7.99u
meas tran end_high find v(xcol.col_cmp) when v(pre)=$&half fall=2

* load bias lines and the active pixel's vc
meas tran vbp_start_low_v find v(xcol.vbp) at=4.99u
meas tran vbpc_start_low_v find v(xcol.vbpc) at=4.99u
meas tran vc_start_low_v find v(xcol.xpix.vc) at=4.99u
meas tran vbp_end_low_v find v(xcol.vbp) when v(pre)=$&half fall=1
meas tran vbpc_end_low_v find v(xcol.vbpc) when v(pre)=$&half fall=1
meas tran vc_end_low_v find v(xcol.xpix.vc) when v(pre)=$&half fall=1
meas tran vbp_start_high_v find v(xcol.vbp) at=7.99u
meas tran vbpc_start_high_v find v(xcol.vbpc) at=7.99u
meas tran vc_start_high_v find v(xcol.xpix.vc) at=7.99u
meas tran vbp_end_high_v find v(xcol.vbp) when v(pre)=$&half fall=2
meas tran vbpc_end_high_v find v(xcol.vbpc) when v(pre)=$&half fall=2
meas tran vc_end_high_v find v(xcol.xpix.vc) when v(pre)=$&half fall=2
let vbpc_step_low_mv = 1000*(vbpc_end_low_v - vbpc_start_low_v)
let vbpc_step_high_mv = 1000*(vbpc_end_high_v - vbpc_start_high_v)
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
echo "vbp_end_low_v = $&vbp_end_low_v"
echo "vbp_end_high_v = $&vbp_end_high_v"
echo "vbpc_end_low_v = $&vbpc_end_low_v"
echo "vbpc_end_high_v = $&vbpc_end_high_v"
echo "vc_end_low_v = $&vc_end_low_v"
echo "vc_end_high_v = $&vc_end_high_v"
echo "vbpc_step_low_mv = $&vbpc_step_low_mv"
echo "vbpc_step_high_mv = $&vbpc_step_high_mv"
echo "vbp_step_high_mv = $&vbp_step_high_mv"
echo "vc_memory_mv = $&vc_memory_mv"
.endc
.end
