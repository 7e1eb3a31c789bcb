* Loop stability of the column's feedback amplifiers: DDS in both phases, comparator auto-zero (body)
* dobcol.stability defines pixel_loop_break from the pixel that signoff hands over, with the
* auto-zero switch's vc terminal on a port of its own (vc_return).

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* DDS while s is high, AC drive on vref
Vs_high s_high_source 0 {vdd}
Xs_high_buffer s_high_source vss vss vdd vdd s_high sky130_fd_sc_hd__buf_2
Vref_sample vref_sample_source 0 0.4 AC 1
Rref_sample vref_sample_source vref_sample 500
Ibias_sample ibias_sample 0 1u
Xbias_sample vdd vss ibias_sample col_aps_sample vbn_sample vbp_sample vbnc_sample vbpc_sample column_bias
Vpd_sample pd_sample_source 0 {pd_level}
Xline_sample vdd vss pd_sample_source col_aps_sample vbp_sample vbpc_sample column_line
Xsample vdd vss col_aps_sample vref_sample s_high out_sample vbn_sample vbp_sample vbnc_sample vbpc_sample dds
Cload_sample out_sample 0 1p

* DDS while s is low, AC drive on the photodiode, which reaches col_aps through the follower
Vs_low s_low_source 0 0
Xs_low_buffer s_low_source vss vss vdd vdd s_low sky130_fd_sc_hd__buf_2
Vref_hold vref_hold_source 0 0.4
Rref_hold vref_hold_source vref_hold 500
Ibias_hold ibias_hold 0 1u
Xbias_hold vdd vss ibias_hold col_aps_hold vbn_hold vbp_hold vbnc_hold vbpc_hold column_bias
Vpd_hold pd_hold_source 0 {pd_level} AC 1
Xline_hold vdd vss pd_hold_source col_aps_hold vbp_hold vbpc_hold column_line
Xhold vdd vss col_aps_hold vref_hold s_low out_hold vbn_hold vbp_hold vbnc_hold vbpc_hold dds
Cload_hold out_hold 0 1p

* col_aps driven as in a row: the selected pixel's follower, the 239 load pixels and the comparator
* load, with the photodiode held through 1 MOhm and no vcomp step. The floating gates are held near a
* trip level through 1 TOhm, so the operating point has something to solve for.
.subckt column_line vdd vss pd_source aps vbp vbpc
rpd pd_source pd 1meg
vlevel vcomp 0 0.3
xpixel vdd vss pd vdd vdd vss vcomp aps cmp pixel
xidle vdd vss idle_pd vdd vss vss vcomp aps cmp load_rows
ridle_pd vdd idle_pd 1meg
xload vdd vss cmp vbp vbpc comparator_load
vgate gate 0 0.6
rgate_pixel gate xpixel.vc 1e12
rgate_idle gate xidle.xrows.vc 1e12
.ends column_line

* The hold-phase inputs float on capacitors and off switches, so their operating
* point is set through inductors that open above a few hertz: inp at vref plus the
* largest difference, inn at the divider tap of a gain-2 stage.
.param hold_difference = 0.3
Vhold_inp hold_inp_dc 0 {0.4 + hold_difference}
Lhold_inp hold_inp_dc xhold.inp 1e12
Ehold_inn hold_inn_dc 0 vol='(v(out_hold) + 0.4)/2'
Lhold_inn hold_inn_dc xhold.inn 1e12

* Comparator auto-zero loop, Middlebrook double injection
.param vcomp_rest=0.3
.param pd_level={vdd-0.25}

* auto-zero phase: row selected, az high, reset off, stage disabled and out of precharge
vpd_source pd_in 0 {pd_level}
vcomp_source vcomp_in 0 {vcomp_rest} ac 0

* The loop does not pass any port of the pixel, so the probed column holds the loop-break copy, cut
* between the auto-zero switch (return side) and vc with its capacitors and input devices (forward
* side). The reference column holds the pixel itself, and both are compared in a closed-loop run.
rpd_probe pd_in pd_probe 1meg
rcomp_probe vcomp_in vcomp_probe 1k
xprobed vdd 0 pd_probe vdd vdd vdd vcomp_probe aps_probe cmp_probe vc_return vc_forward pixel_loop_break
vprobe vc_return vc_forward dc 0 ac 0
iprobe 0 vc_return dc 0 ac 0
xidle_probe vdd 0 idle_pd_probe vdd 0 0 vcomp_probe aps_probe cmp_probe load_rows
ridle_probe vdd idle_pd_probe 1meg
ibias_probe ibias_probe 0 1u
xbias_probe vdd 0 ibias_probe aps_probe vbn_probe vbp_probe vbnc_probe vbpc_probe column_bias
xload_probe vdd 0 cmp_probe vbp_probe vbpc_probe comparator_load
xstage_probe vdd 0 cmp_probe 0 0 vbp_probe vbpc_probe vbn_probe out_probe comparator_stage
xlatch_probe vdd 0 out_probe 0 0 vdd q_plus_probe q_minus_probe event_probe polarity_probe event_latch

* reference column with the pixel cell
rpd_cell pd_in pd_cell 1meg
rcomp_cell vcomp_in vcomp_cell 1k
xactive vdd 0 pd_cell vdd vdd vdd vcomp_cell aps_cell cmp_cell pixel
xidle_cell vdd 0 idle_pd_cell vdd 0 0 vcomp_cell aps_cell cmp_cell load_rows
ridle_cell vdd idle_pd_cell 1meg
ibias_cell ibias_cell 0 1u
xbias_cell vdd 0 ibias_cell aps_cell vbn_cell vbp_cell vbnc_cell vbpc_cell column_bias
xload_cell vdd 0 cmp_cell vbp_cell vbpc_cell comparator_load
xstage_cell vdd 0 cmp_cell 0 0 vbp_cell vbpc_cell vbn_cell out_cell comparator_stage
xlatch_cell vdd 0 out_cell 0 0 vdd q_plus_cell q_minus_cell event_cell polarity_cell event_latch

* The idle gates float in the auto-zero phase, so they are held near a trip level
* through 1 TOhm to give the operating point something to solve for.
vidle_gate idle_gate 0 0.6
ridle_gate_probe idle_gate xidle_probe.xrows.vc 1e12
ridle_gate_cell idle_gate xidle_cell.xrows.vc 1e12

.control
* auto-zero loop first, so its injections are the plots ac2 and ac3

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
* the margin stands only while the loop-break copy behaves as the pixel cell
if ac1.deviation_db < 0.1
  echo "autozero_phase_margin_deg = $&margin"
else
  echo "the loop-break copy of the pixel deviates from the cell by more than 0.1 dB"
end

* DDS loops
op
let inp_hold_v = v(xhold.inp)
let inn_hold_v = v(xhold.inn)
let out_hold_v = v(out_hold)
echo "dds_hold_inp_v = $&inp_hold_v"
echo "dds_hold_inn_v = $&inn_hold_v"
echo "dds_hold_out_v = $&out_hold_v"

ac dec 50 10 1g

* The feedback enters the OTA at the gate of its inverting input, which has no port.
* The loop is therefore cut at the OTA's differential input: with the AC drive on the
* non-inverting side, the return is v(inn) and the error is v(inp) - v(inn).
let loop_sample = v(xsample.inn) / (v(xsample.inp) - v(xsample.inn))
let loop_hold = v(xhold.inn) / (v(xhold.inp) - v(xhold.inn))
let loop_sample_db = db(loop_sample)
let loop_hold_db = db(loop_hold)
let loop_sample_deg = 180/pi * cph(loop_sample)
let loop_hold_deg = 180/pi * cph(loop_hold)

let dds_crossing_sample_hz = -1
let dds_crossing_hold_hz = -1
meas ac dds_crossing_sample_hz when loop_sample_db=0
meas ac dds_crossing_hold_hz when loop_hold_db=0

if dds_crossing_sample_hz < 0 or dds_crossing_hold_hz < 0
  echo "Error: a loop gain never crossed 0 dB"
else
  meas ac dds_loop_gain_sample_db find loop_sample_db at=100
  meas ac dds_loop_gain_hold_db find loop_hold_db at=100
  meas ac dds_loop_phase_sample_deg find loop_sample_deg at=$&dds_crossing_sample_hz
  meas ac dds_loop_phase_hold_deg find loop_hold_deg at=$&dds_crossing_hold_hz
  let dds_margin_sample_deg = 180 + dds_loop_phase_sample_deg
  let dds_margin_hold_deg = 180 + dds_loop_phase_hold_deg
  let dds_phase_margin_deg = dds_margin_sample_deg
  if dds_margin_hold_deg < dds_margin_sample_deg
    let dds_phase_margin_deg = dds_margin_hold_deg
  end
  echo "dds_margin_sample_deg = $&dds_margin_sample_deg"
  echo "dds_margin_hold_deg = $&dds_margin_hold_deg"
  echo "dds_phase_margin_deg = $&dds_phase_margin_deg"
end
.endc
