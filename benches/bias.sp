column bias operating point and follower sink compliance

vsupply vdd 0 {vdd}
vblock vdd_block 0 {vdd}

* Array bias generator, 1 uA with 100 MOhm output resistance
isink ibias 0 1u
rsink ibias 0 100meg

xdut vdd_block 0 ibias col_aps vbn vbp vbnc vbpc column_bias

* Follower column line
vcol col_force 0 0.25
rcol col_force col_aps 1k

* Cascoded units, drains held at mid-rail
xunit_n drain_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_n out_n vbnc drain_n 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vout_n out_n 0 0.9
xunit_p drain_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcasc_p out_p vbpc drain_p vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vout_p out_p 0 0.9

* Bare units at 0.2 V
xbare_n bare_n vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbare_n bare_n 0 0.2
xbare_p bare_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbare_p vdd bare_p 0.2

.control
save vbn vbp vbnc vbpc drain_n drain_p vdd i(vblock) i(vcol) i(vout_n) i(vout_p) i(vbare_n) i(vbare_p)

op
let unit_n_ua = -i(vout_n)*1e6
let unit_p_ua = i(vout_p)*1e6
let unit_n_drain_v = v(drain_n)
let unit_p_drain_v = v(vdd)-v(drain_p)
let unit_n_020_ua = -i(vbare_n)*1e6
let unit_p_020_ua = -i(vbare_p)*1e6
let bias_idd_ua = -i(vblock)*1e6
let sink_025_ua = -i(vcol)*1e6
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbnc_v = v(vbnc)
let vbpc_v = v(vbpc)
echo "unit_n_ua = $&unit_n_ua"
echo "unit_p_ua = $&unit_p_ua"
echo "unit_n_drain_v = $&unit_n_drain_v"
echo "unit_p_drain_v = $&unit_p_drain_v"
echo "unit_n_020_ua = $&unit_n_020_ua"
echo "unit_p_020_ua = $&unit_p_020_ua"
echo "bias_idd_ua = $&bias_idd_ua"
echo "sink_025_ua = $&sink_025_ua"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vbnc_v = $&vbnc_v"
echo "vbpc_v = $&vbpc_v"

alter vcol dc=0.9
op
let sink_090_ua = -i(vcol)*1e6
echo "sink_090_ua = $&sink_090_ua"
.endc

.end
