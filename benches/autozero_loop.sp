Auto-zero loop gain of the pixel comparator, Middlebrook double injection

.param vcomp_rest=0.3
.param pd_level={vdd-0.25}

vdd vdd 0 {vdd}

* auto-zero phase: row selected, az high, reset off, stage disabled and out of precharge
vpd_source pd_in 0 {pd_level}
vcomp_source vcomp_in 0 {vcomp_rest} ac 0

* The probed pixel is a copy of the pixel cell with vc split between the T-switch
* (return side) and the capacitors and input devices (forward side), because the
* loop does not pass any port of the cell. The second column holds the cell
* itself, and both columns are compared in a closed-loop run below.
.subckt pixel_loop_break vdd vss pd rst_n rs az vcomp col_aps col_cmp vc_return vc
xphotodiode vss pd sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=20 m=1
xreset pd rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xfollower vdd pd sf vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xselect col_aps rs sf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xcaps vc sf sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=1
xccomp vc vcomp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=1
xinput1 d vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xinput2 d vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xinput3 d vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xinput4 d vc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xaccess col_cmp rs d vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xzero_gate vc_return az mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xzero_drain mid az d vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
xzero_pull mid az vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
cwire_aps col_aps vss 1.5f
cwire_cmp col_cmp vss 1.5f
cwire_comp vcomp vss 1.5f
cwire_coupling col_cmp vc 0.05f
.ends pixel_loop_break

* probed column
rpd_probe pd_in pd_probe 1meg
rcomp_probe vcomp_in vcomp_probe 1k
xprobed vdd 0 pd_probe vdd vdd vdd vcomp_probe aps_probe cmp_probe vc_return vc_forward pixel_loop_break
vprobe vc_return vc_forward dc 0 ac 0
iprobe 0 vc_return dc 0 ac 0
xidle_probe vdd 0 idle_pd_probe vdd 0 0 vcomp_probe aps_probe cmp_probe pixel m=239
ridle_probe vdd idle_pd_probe 1meg
ibias_probe ibias_probe 0 1u
xbias_probe vdd 0 ibias_probe aps_probe vbn_probe vbp_probe vbnc_probe vbpc_probe column_bias
xload_probe vdd 0 cmp_probe vbp_probe vbpc_probe comparator_load
xstage_probe vdd 0 cmp_probe 0 0 vbp_probe vbpc_probe vbn_probe out_probe comparator_stage
xlatch_plus_probe out_probe 0 vdd 0 0 vdd vdd q_plus_probe sky130_fd_sc_hd__dlrtp_1
xlatch_minus_probe out_probe 0 vdd 0 0 vdd vdd q_minus_probe sky130_fd_sc_hd__dlrtp_1

* reference column with the pixel cell
rpd_cell pd_in pd_cell 1meg
rcomp_cell vcomp_in vcomp_cell 1k
xactive vdd 0 pd_cell vdd vdd vdd vcomp_cell aps_cell cmp_cell pixel
xidle_cell vdd 0 idle_pd_cell vdd 0 0 vcomp_cell aps_cell cmp_cell pixel m=239
ridle_cell vdd idle_pd_cell 1meg
ibias_cell ibias_cell 0 1u
xbias_cell vdd 0 ibias_cell aps_cell vbn_cell vbp_cell vbnc_cell vbpc_cell column_bias
xload_cell vdd 0 cmp_cell vbp_cell vbpc_cell comparator_load
xstage_cell vdd 0 cmp_cell 0 0 vbp_cell vbpc_cell vbn_cell out_cell comparator_stage
xlatch_plus_cell out_cell 0 vdd 0 0 vdd vdd q_plus_cell sky130_fd_sc_hd__dlrtp_1
xlatch_minus_cell out_cell 0 vdd 0 0 vdd vdd q_minus_cell sky130_fd_sc_hd__dlrtp_1

* The idle gates float in the auto-zero phase, so they are held near a trip level
* through 1 TOhm to give the operating point something to solve for.
vidle_gate idle_gate 0 0.6
ridle_gate_probe idle_gate xidle_probe.vc 1e12
ridle_gate_cell idle_gate xidle_cell.vc 1e12

.control
set num_threads=1
save v(cmp_probe) v(cmp_cell) v(vc_return) v(vc_forward) i(vprobe)

* closed loop, vcomp to col_cmp, in both columns
alter vcomp_source acmag=1
ac dec 50 1e3 1e10
let deviation_db = vecmax(abs(vdb(cmp_probe) - vdb(cmp_cell)))
echo "copy_deviation_db = $&deviation_db"
alter vcomp_source acmag=0

* voltage injection, then current injection into the return side
alter vprobe acmag=1
ac dec 50 1e3 1e10
let voltage_ratio = -v(vc_return)/v(vc_forward)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 1e3 1e10
let current_ratio = (1 - i(vprobe))/i(vprobe)
let loop_gain = (ac2.voltage_ratio*current_ratio - 1)/(ac2.voltage_ratio + current_ratio + 2)

let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let dc_gain_db = gain_db[0]
echo "autozero_loop_gain_db = $&dc_gain_db"
let below = mag(loop_gain) lt 1
let crossing = vecmin(below*frequency + (1 - below)*1e20)
let at_crossing = frequency eq crossing
let margin = 180 + vecmax(at_crossing*phase_deg) + vecmin(at_crossing*phase_deg)
let unity_mhz = crossing/1e6
echo "autozero_unity_mhz = $&unity_mhz"
echo "autozero_phase_margin_deg = $&margin"
.endc
.end
