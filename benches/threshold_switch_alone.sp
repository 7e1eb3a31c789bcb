threshold switch settling from vcomp_hi to vcomp_lo into the column line

.param clock = {1/6e6}
.param rest_level = 0.3
.param step = 0.084

vsupply vdd 0 {vdd}

* level sources with the bias generator's output resistance
vrest rest_source 0 {rest_level}
vhigh high_source 0 {rest_level+step}
vlow low_source 0 {rest_level-step}
rrest rest_source vcomp_rest 500
rhigh high_source vcomp_hi 500
rlow low_source vcomp_lo 500

* hi until clock 17, then lo, both through kit buffers
vhi hi_in 0 pwl(0 {vdd} {17*clock} {vdd} {17*clock+1n} 0)
vlo lo_in 0 pwl(0 0 {17*clock} 0 {17*clock+1n} {vdd})
xbuffer_hi hi_in 0 0 vdd vdd cmp_hi sky130_fd_sc_hd__buf_2
xbuffer_lo lo_in 0 0 vdd vdd cmp_lo sky130_fd_sc_hd__buf_2

xdut vdd 0 vcomp_rest vcomp_hi vcomp_lo cmp_hi cmp_lo vcomp threshold_switch

* 12 pF of vcomp line and array load
xline vcomp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=33 m=6

.control
set num_threads=1
save vcomp low_source
tran 0.2n 4u 0 1n

let t_step = 17/6e6
let level_lo = v(low_source)[0]
let error_lo = abs(v(vcomp) - level_lo)
meas tran settled when error_lo=1m cross=last from=$&t_step to=4u
meas tran final find v(vcomp) at=4u

* an output that never comes within 1 mV reads as the whole run
if abs(final - level_lo) ge 1m
  let settled = 4u
end
let settle_ns = (settled - t_step)*1e9
echo "settle_ns = $&settle_ns"
.endc
.end
