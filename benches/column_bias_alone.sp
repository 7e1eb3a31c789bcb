Column bias, follower sink current with col_aps at 0.5 V

vsupply vdd 0 {vdd}

* array bias generator, 1 uA with 100 MOhm output resistance
isink ibias 0 1u
rsink ibias 0 100meg

xdut vdd 0 ibias col_aps vbn vbp vbnc vbpc column_bias

* column line held by the follower
vcol col_force 0 0.5
rcol col_force col_aps 1k

.control
save i(vcol) vbn vbp vbnc vbpc
op
let sink_ua = -i(vcol)*1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
echo "sink_ua = $&sink_ua"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
.endc

.end
