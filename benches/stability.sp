Loop stability of the column's feedback amplifiers

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* shared bias
Ibn vdd vbn 0.5u
XBn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibp vbp vss 0.5u
XBp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibnc vdd vbnc 0.5u
XBnc vbnc vbnc bnc_mid vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBnc_drop bnc_mid vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ibpc vbpc vss 0.5u
XBpc vbpc vbpc bpc_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBpc_drop bpc_mid vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DDS while s is high, AC drive on vref
Vs_high s_high_source 0 {vdd}
Xs_high_buffer s_high_source vss vss vdd vdd s_high sky130_fd_sc_hd__buf_2
Vref_sample vref_sample_source 0 0.4 AC 1
Rref_sample vref_sample_source vref_sample 10k
Cref_sample vref_sample 0 1p
Vaps_sample aps_sample_source 0 {vdd-1.2}
Raps_sample aps_sample_source col_aps_sample 40k
Ccolumn_sample col_aps_sample 0 1p
Xsample vdd vss col_aps_sample vref_sample s_high out_sample vbn vbp vbnc vbpc dds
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
Xhold vdd vss col_aps_hold vref_hold s_low out_hold vbn vbp vbnc vbpc dds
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

let crossing_sample = -1
let crossing_hold = -1
let phase_sample = 0
let phase_hold = 0
meas ac crossing_sample when loop_sample_db=0
meas ac crossing_hold when loop_hold_db=0

if crossing_sample < 0 or crossing_hold < 0
  echo "Error: a loop gain never crossed 0 dB"
else
  meas ac phase_sample find loop_sample_deg at=$&crossing_sample
  meas ac phase_hold find loop_hold_deg at=$&crossing_hold
  meas ac low_sample find loop_sample_db at=100
  meas ac low_hold find loop_hold_db at=100
  let margin_sample = 180 + phase_sample
  let margin_hold = 180 + phase_hold
  let margin = margin_sample
  if margin_hold < margin_sample
    let margin = margin_hold
  end
  echo "dds_loop_gain_sample_db = $&low_sample"
  echo "dds_loop_gain_hold_db = $&low_hold"
  echo "dds_crossing_sample_hz = $&crossing_sample"
  echo "dds_crossing_hold_hz = $&crossing_hold"
  echo "dds_margin_sample_deg = $&margin_sample"
  echo "dds_margin_hold_deg = $&margin_hold"
  echo "dds_phase_margin_deg = $&margin"
end
.endc

.end
