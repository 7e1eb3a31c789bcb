DDS gain from differences of 0 to 0.3 V at col_aps

.param tclk = {1/6e6}
.param trow = {50*tclk}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* shared bias, from the schematic of column_bias
Ibias ibias 0 1u
.include $ROOT/cells/column_bias.spice
Xbias vdd vss ibias aps_bias vbn vbp vbnc vbpc column_bias
Vaps_bias aps_bias 0 0.5

* s high for clocks 0 to 38 of every row
Vs s_source 0 PULSE({vdd} 0 {38*tclk} 2n 2n {12*tclk-2n} {trow})
Xs_buffer s_source vss vss vdd vdd s sky130_fd_sc_hd__buf_2

* reference
Vref vref_source 0 0.4
Rref vref_source vref 500

* Pixel follower at its integrated level, then up by d at the reset (clock 39).
* One row for each d: 0, 0.1, 0.2, 0.3 V.
Vbase aps_base 0 {vdd-1.14}
Vstep aps_source aps_base PWL(0 0
+ {0*trow+39*tclk} 0     {0*trow+39*tclk+20n} 0     {1*trow} 0     {1*trow+20n} 0
+ {1*trow+39*tclk} 0     {1*trow+39*tclk+20n} 0.1   {2*trow} 0.1   {2*trow+20n} 0
+ {2*trow+39*tclk} 0     {2*trow+39*tclk+20n} 0.2   {3*trow} 0.2   {3*trow+20n} 0
+ {3*trow+39*tclk} 0     {3*trow+39*tclk+20n} 0.3   {4*trow} 0.3)
Raps aps_source col_aps 40k
Ccolumn col_aps 0 1p

Xdut vdd vss col_aps vref s dds_out vbn vbp vbnc vbpc dds

* next stage
Cload dds_out 0 1p

.save v(col_aps) v(dds_out)

.control
tran 2n 33.3u
let tclk = 1/6e6
let trow = 50*tclk
let aps_low = vector(4)
let aps_high = vector(4)
let out = vector(4)

* each row just before s falls and at the read clock
let k = 0
while k < 4
  let t_low = k*trow + 37.5*tclk
  let t_read = k*trow + 49*tclk
  let aps_before_v = 1e9
  let aps_after_v = 1e9
  let out_read_v = 1e9
  meas tran aps_before_v find v(col_aps) at=$&t_low
  meas tran aps_after_v find v(col_aps) at=$&t_read
  meas tran out_read_v find v(dds_out) at=$&t_read
  let aps_low[k] = aps_before_v
  let aps_high[k] = aps_after_v
  let out[k] = out_read_v
  let k = k + 1
end

* a measure that found no sample leaves its 1e9 behind
if vecmax(aps_low) + vecmax(aps_high) + vecmax(out) > 1e8
  echo "Error: a row was not sampled"
else
  let difference = aps_high - aps_low
  let gain = vector(3)
  let k = 1
  while k < 4
    let gain[k-1] = (out[k] - out[0]) / difference[k]
    let k = k + 1
  end
  let error_pct = (gain/2 - 1) * 100
  let worst = vecmax(error_pct)
  if -vecmin(error_pct) > vecmax(error_pct)
    let worst = vecmin(error_pct)
  end
  let gain_100mv = gain[0]
  let gain_200mv = gain[1]
  let gain_300mv = gain[2]
  echo "gain_100mv = $&gain_100mv"
  echo "gain_200mv = $&gain_200mv"
  echo "gain_300mv = $&gain_300mv"
  echo "gain_error_pct = $&worst"
end
.endc

.end
