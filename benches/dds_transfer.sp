DDS transfer: output less vref against the difference at col_aps, 0 to 0.3 V in 25 mV steps

.param tclk = {1/6e6}
.param trow = {50*tclk}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* shared bias
Ibias ibias 0 1u
Xbias vdd vss ibias col_aps vbn vbp vbnc vbpc column_bias

* s high for clocks 0 to 38 of every row
Vs s_source 0 PULSE({vdd} 0 {38*tclk} 2n 2n {12*tclk-2n} {trow})
Xs_buffer s_source vss vss vdd vdd s sky130_fd_sc_hd__buf_2

* reference
Vref vref_source 0 0.4
Rref vref_source vref 500

* follower at its integrated level, then up by 25 mV more in each row at the reset (clock 39)
Vbase aps_base 0 {vdd-1.14}
Vstep aps_source aps_base PWL(0 0
+ {0*trow+39*tclk} 0  {0*trow+39*tclk+20n} 0  {1*trow} 0  {1*trow+20n} 0
+ {1*trow+39*tclk} 0  {1*trow+39*tclk+20n} 0.025  {2*trow} 0.025  {2*trow+20n} 0
+ {2*trow+39*tclk} 0  {2*trow+39*tclk+20n} 0.05  {3*trow} 0.05  {3*trow+20n} 0
+ {3*trow+39*tclk} 0  {3*trow+39*tclk+20n} 0.075  {4*trow} 0.075  {4*trow+20n} 0
+ {4*trow+39*tclk} 0  {4*trow+39*tclk+20n} 0.1  {5*trow} 0.1  {5*trow+20n} 0
+ {5*trow+39*tclk} 0  {5*trow+39*tclk+20n} 0.125  {6*trow} 0.125  {6*trow+20n} 0
+ {6*trow+39*tclk} 0  {6*trow+39*tclk+20n} 0.15  {7*trow} 0.15  {7*trow+20n} 0
+ {7*trow+39*tclk} 0  {7*trow+39*tclk+20n} 0.175  {8*trow} 0.175  {8*trow+20n} 0
+ {8*trow+39*tclk} 0  {8*trow+39*tclk+20n} 0.2  {9*trow} 0.2  {9*trow+20n} 0
+ {9*trow+39*tclk} 0  {9*trow+39*tclk+20n} 0.225  {10*trow} 0.225  {10*trow+20n} 0
+ {10*trow+39*tclk} 0  {10*trow+39*tclk+20n} 0.25  {11*trow} 0.25  {11*trow+20n} 0
+ {11*trow+39*tclk} 0  {11*trow+39*tclk+20n} 0.275  {12*trow} 0.275  {12*trow+20n} 0
+ {12*trow+39*tclk} 0  {12*trow+39*tclk+20n} 0.3  {13*trow} 0.3)
* follower output resistance near 1/gm at 1.5 uA, column line estimate
Raps aps_source col_aps 40k
Ccolumn col_aps 0 1p

Xdut vdd vss col_aps vref s dds_out vbn vbp vbnc vbpc dds

* next stage
Cload dds_out 0 1p

.save v(col_aps) v(dds_out) v(vref)

.control
set num_threads=1
tran 2n 108.4u
let tclk = 1/6e6
let trow = 50*tclk
let points = 13
let aps_low = vector(points)
let aps_high = vector(points)
let out = vector(points)
let reference = vector(points)

* each row just before s falls and at the read clock
let k = 0
while k < points
  let t_low = k*trow + 37.5*tclk
  let t_read = k*trow + 49*tclk
  let aps_before_v = 1e9
  let aps_after_v = 1e9
  let out_read_v = 1e9
  let vref_read_v = 1e9
  meas tran aps_before_v find v(col_aps) at=$&t_low
  meas tran aps_after_v find v(col_aps) at=$&t_read
  meas tran out_read_v find v(dds_out) at=$&t_read
  meas tran vref_read_v find v(vref) at=$&t_read
  let aps_low[k] = aps_before_v
  let aps_high[k] = aps_after_v
  let out[k] = out_read_v
  let reference[k] = vref_read_v
  let k = k + 1
end

* a measure that found no sample leaves its 1e9 behind
if vecmax(aps_low) + vecmax(aps_high) + vecmax(out) + vecmax(reference) > 1e8
  echo "Error: a row was not sampled"
else
  let difference = aps_high - aps_low
  let output = out - reference
  let k = 0
  while k < points
    let difference_mv = 1e3*difference[k]
    let output_mv = 1e3*output[k]
    echo point_{$&k}_difference_mv = $&difference_mv
    echo point_{$&k}_output_mv = $&output_mv
    let k = k + 1
  end

  * gain over the whole range, against the 0 V row
  let last = points - 1
  let gain = (out[last] - out[0]) / (difference[last] - difference[0])
  let offset_mv = 1e3*output[0]
  echo "offset_mv = $&offset_mv"
  echo "gain = $&gain"
end
.endc

.end
