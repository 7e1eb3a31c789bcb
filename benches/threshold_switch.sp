threshold switch settling on vcomp over one row

.param clock = {1/6e6}
.param rest_level = 0.3
.param step = 0.084

vsupply vdd 0 {vdd}

* Sequencer outputs: hi from clock 4 to 17, lo from 17 to 30
vhi hi_in 0 pulse(0 {vdd} {4*clock} 1n 1n {13*clock-1n} {50*clock})
vlo lo_in 0 pulse(0 {vdd} {17*clock} 1n 1n {13*clock-1n} {50*clock})

* Column with the 2 pF line alone
xbuffer_hi_a hi_in 0 0 vdd vdd cmp_hi_a sky130_fd_sc_hd__buf_2
xbuffer_lo_a lo_in 0 0 vdd vdd cmp_lo_a sky130_fd_sc_hd__buf_2
vrest_a rest_source_a 0 {rest_level}
vhigh_a high_source_a 0 {rest_level+step}
vlow_a low_source_a 0 {rest_level-step}
rrest_a rest_source_a rest_a 1k
rhigh_a high_source_a high_a 1k
rlow_a low_source_a low_a 1k
xdut_a vdd 0 rest_a high_a low_a cmp_hi_a cmp_lo_a vcomp_a threshold_switch
xline_a vcomp_a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33

* Column with the idle followers clamped
xbuffer_hi_b hi_in 0 0 vdd vdd cmp_hi_b sky130_fd_sc_hd__buf_2
xbuffer_lo_b lo_in 0 0 vdd vdd cmp_lo_b sky130_fd_sc_hd__buf_2
vrest_b rest_source_b 0 {rest_level}
vhigh_b high_source_b 0 {rest_level+step}
vlow_b low_source_b 0 {rest_level-step}
rrest_b rest_source_b rest_b 1k
rhigh_b high_source_b high_b 1k
rlow_b low_source_b low_b 1k
xdut_b vdd 0 rest_b high_b low_b cmp_hi_b cmp_lo_b vcomp_b threshold_switch
xline_b vcomp_b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33
* Estimated array load, 239 clamped followers at 50 fF less the line
cclamped vcomp_b 0 10p

.control
save vcomp_a vcomp_b cmp_hi_a cmp_lo_a xdut_a.rest rest_source_a high_source_a low_source_a
tran 0.2n 6.5u 0 2n

let clock = 1/6e6
let t_hi = 4*clock
let t_lo = 17*clock
let t_rest = 30*clock
let level_rest = v(rest_source_a)[0]
let level_hi = v(high_source_a)[0]
let level_lo = v(low_source_a)[0]

* Error after each step
let error_hi_a = abs(v(vcomp_a) - level_hi)
let error_lo_a = abs(v(vcomp_a) - level_lo)
let error_rest_a = abs(v(vcomp_a) - level_rest)
let error_hi_b = abs(v(vcomp_b) - level_hi)
let error_lo_b = abs(v(vcomp_b) - level_lo)
let error_rest_b = abs(v(vcomp_b) - level_rest)

* Settling to 1 mV
meas tran settled_hi_a when error_hi_a=1m cross=last from=$&t_hi to=$&t_lo
meas tran settled_lo_a when error_lo_a=1m cross=last from=$&t_lo to=$&t_rest
meas tran settled_rest_a when error_rest_a=1m cross=last from=$&t_rest to=6.5u
meas tran settled_hi_b when error_hi_b=1m cross=last from=$&t_hi to=$&t_lo
meas tran settled_lo_b when error_lo_b=1m cross=last from=$&t_lo to=$&t_rest
meas tran settled_rest_b when error_rest_b=1m cross=last from=$&t_rest to=6.5u
let settle_hi_ns = (settled_hi_a - t_hi)*1e9
let settle_lo_ns = (settled_lo_a - t_lo)*1e9
let settle_rest_ns = (settled_rest_a - t_rest)*1e9
let settle_hi_12p_ns = (settled_hi_b - t_hi)*1e9
let settle_lo_12p_ns = (settled_lo_b - t_lo)*1e9
let settle_rest_12p_ns = (settled_rest_b - t_rest)*1e9
echo "settle_hi_ns = $&settle_hi_ns"
echo "settle_lo_ns = $&settle_lo_ns"
echo "settle_rest_ns = $&settle_rest_ns"
echo "settle_hi_12p_ns = $&settle_hi_12p_ns"
echo "settle_lo_12p_ns = $&settle_lo_12p_ns"
echo "settle_rest_12p_ns = $&settle_rest_12p_ns"

* Final error just before the next step
let sample_hi = t_lo - 2n
let sample_lo = t_rest - 2n
meas tran final_hi_a find v(vcomp_a) at=$&sample_hi
meas tran final_lo_a find v(vcomp_a) at=$&sample_lo
meas tran final_rest_a find v(vcomp_a) at=6.5u
meas tran final_hi_b find v(vcomp_b) at=$&sample_hi
meas tran final_lo_b find v(vcomp_b) at=$&sample_lo
meas tran final_rest_b find v(vcomp_b) at=6.5u
let final_hi_uv = (final_hi_a - level_hi)*1e6
let final_lo_uv = (final_lo_a - level_lo)*1e6
let final_rest_uv = (final_rest_a - level_rest)*1e6
let final_hi_12p_uv = (final_hi_b - level_hi)*1e6
let final_lo_12p_uv = (final_lo_b - level_lo)*1e6
let final_rest_12p_uv = (final_rest_b - level_rest)*1e6
echo "final_hi_uv = $&final_hi_uv"
echo "final_lo_uv = $&final_lo_uv"
echo "final_rest_uv = $&final_rest_uv"
echo "final_hi_12p_uv = $&final_hi_12p_uv"
echo "final_lo_12p_uv = $&final_lo_12p_uv"
echo "final_rest_12p_uv = $&final_rest_12p_uv"

* Gate overlap at clock 17, where hi hands over to lo directly
let vth = 0.5
meas tran hi_off when v(cmp_hi_a)=$&vth fall=1 from=$&t_hi
meas tran lo_on when v(cmp_lo_a)=$&vth rise=1 from=$&t_hi
let handover_overlap_ns = (hi_off - lo_on)*1e9
let window_start = t_lo - 5n
let window_end = t_lo + 20n
meas tran glitch_peak max v(xdut_a.rest) from=$&window_start to=$&window_end
echo "handover_overlap_ns = $&handover_overlap_ns"
echo "rest_glitch_v = $&glitch_peak"
.endc

.end
