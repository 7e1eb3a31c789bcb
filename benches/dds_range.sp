DDS output range: the transfer from 0 to 0.7 V at col_aps in 25 mV steps, for the datasheet's exposure figure
* The DDS alone, driven as in the transfer curve bench (col_aps through 40 kOhm and 1 pF). Each step is a
* run of two rows of its own, so no row carries anything from the one before. The range ends where the gain
* over one step first falls 1 % below the gain of the first 0.3 V.

.param tclk = {1/6e6}
.param trow = {50*tclk}
.param delta = 0

Vdd vdd 0 {vdd}
Vss vss 0 0

Ibias ibias 0 1u
Xbias vdd vss ibias col_aps vbn vbp vbnc vbpc column_bias

* s high for clocks 0 to 38 of every row
Vs s_source 0 PULSE({vdd} 0 {38*tclk} 2n 2n {12*tclk-2n} {trow})
Xs_buffer s_source vss vss vdd vdd s sky130_fd_sc_hd__buf_2

Vref vref_source 0 0.4
Rref vref_source vref 500

* integrated level, then up by delta at the reset of the second row (clock 39)
Vbase aps_base 0 {vdd-1.14}
Vstep aps_source aps_base PWL(0 0 {trow+39*tclk} 0 {trow+39*tclk+20n} {delta})
Raps aps_source col_aps 40k
Ccolumn col_aps 0 1p

Xdut vdd vss col_aps vref s dds_out vbn vbp vbnc vbpc dds
Cload dds_out 0 1p

.control
set num_threads=1
let tclk = 1/6e6
let trow = 50*tclk
let t_low = trow + 37.5*tclk
let t_read = trow + 49*tclk
let points = 29
let difference = vector(points)
let output = vector(points)
let k = 0
while k < points
  let step_v = 0.025*k
  alterparam delta = $&step_v
  reset
  tran 2n 16.7u
  let aps_before_v = 1e9
  let aps_after_v = 1e9
  let out_read_v = 1e9
  let vref_read_v = 1e9
  meas tran aps_before_v find v(col_aps) at=$&t_low
  meas tran aps_after_v find v(col_aps) at=$&t_read
  meas tran out_read_v find v(dds_out) at=$&t_read
  meas tran vref_read_v find v(vref) at=$&t_read
  if aps_before_v > 1e8 or aps_after_v > 1e8 or out_read_v > 1e8 or vref_read_v > 1e8
    echo "Error: step $&k was not sampled"
  end
  let difference[k] = aps_after_v - aps_before_v
  let output[k] = out_read_v
  let k = k + 1
end

* gain of the first 0.3 V, then the first step whose gain falls 1 % below it
let reference_gain = (output[12] - output[0]) / (difference[12] - difference[0])
let top_v = output[points - 1]
let top_difference_v = difference[points - 1]
let found = 0
let k = 1
while k < points
  let gain = (output[k] - output[k - 1]) / (difference[k] - difference[k - 1])
  let out_v = output[k]
  let difference_mv = 1e3*difference[k]
  echo step_{$&k}_difference_mv = $&difference_mv
  echo step_{$&k}_out_v = $&out_v
  echo step_{$&k}_gain = $&gain
  if found = 0 and gain < 0.99*reference_gain
    let found = 1
    let top_v = output[k - 1]
    let top_difference_v = difference[k - 1]
  end
  let k = k + 1
end
echo "reference_gain = $&reference_gain"
let zero_v = output[0]
echo "zero_v = $&zero_v"
echo "linear_top_v = $&top_v"
echo "linear_top_difference_v = $&top_difference_v"
echo "linear_ends_inside = $&found"
.endc

.end
