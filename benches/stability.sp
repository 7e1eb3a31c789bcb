Loop stability of the column's feedback amplifiers

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* DDS while s is high, AC drive on vref
Vs_high s_high_source 0 {vdd}
Xs_high_buffer s_high_source vss vss vdd vdd s_high sky130_fd_sc_hd__buf_2
Vref_sample vref_sample_source 0 0.4 AC 1
Rref_sample vref_sample_source vref_sample 10k
Cref_sample vref_sample 0 1p
Vaps_sample aps_sample_source 0 {vdd-1.2}
Raps_sample aps_sample_source col_aps_sample 40k
Ccolumn_sample col_aps_sample 0 1p
Ibias_sample ibias_sample 0 1u
Xbias_sample vdd vss ibias_sample col_aps_sample vbn_sample vbp_sample vbnc_sample vbpc_sample column_bias
Xsample vdd vss col_aps_sample vref_sample s_high out_sample vbn_sample vbp_sample vbnc_sample vbpc_sample dds
Cload_sample out_sample 0 1p

* DDS while s is low, AC drive on col_aps
Vs_low s_low_source 0 0
Xs_low_buffer s_low_source vss vss vdd vdd s_low sky130_fd_sc_hd__buf_2
Vref_hold vref_hold_source 0 0.4
Rref_hold vref_hold_source vref_hold 10k
Cref_hold vref_hold 0 1p
Vaps_hold aps_hold_source 0 {vdd-1.2} AC 1
Raps_hold aps_hold_source col_aps_hold 40k
Ccolumn_hold col_aps_hold 0 1p
Ibias_hold ibias_hold 0 1u
Xbias_hold vdd vss ibias_hold col_aps_hold vbn_hold vbp_hold vbnc_hold vbpc_hold column_bias
Xhold vdd vss col_aps_hold vref_hold s_low out_hold vbn_hold vbp_hold vbnc_hold vbpc_hold dds
Cload_hold out_hold 0 1p

* The hold-phase inputs float on capacitors and off switches, so their operating
* point is set through inductors that open above a few hertz: inp at vref plus the
* largest difference, inn at the divider tap of a gain-2 stage.
.param hold_difference = 0.3
Vhold_inp hold_inp_dc 0 {0.4 + hold_difference}
Lhold_inp hold_inp_dc xhold.inp 1e12
Ehold_inn hold_inn_dc 0 vol='(v(out_hold) + 0.4)/2'
Lhold_inn hold_inn_dc xhold.inn 1e12

.control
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

.end
