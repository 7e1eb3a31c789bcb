Static scene, a dark and a mid-range pixel, two compared frames after two blanked ones
.param frame_period = 2m
.param cpd = 22f
.param drop_mid = 0.25

.include benches/supplies.spice
.include benches/row_drive.spice

.include cells/column.spice
xdark vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo pd_dark pd_idle_dark rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_dark event_dark polarity_dark c_plus_dark c_minus_dark
+ column
xmid vdd vss ibias_mid vref vcomp_rest vcomp_hi vcomp_lo pd_mid pd_idle_mid rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_mid event_mid polarity_mid c_plus_mid c_minus_mid
+ column
cload_dark dds_dark 0 1p
cload_mid dds_mid 0 1p
iibias_mid ibias_mid 0 1u
ribias_mid ibias_mid 0 100meg

* the dark pixel sees its own junction leakage alone
iphoto pd_mid 0 {drop_mid*cpd/frame}

.tran 100n {3*frame + row_start + 50*tclk} 0 2u

.control
save v(vdd) v(rs) v(pd_dark) v(event_dark) v(polarity_dark) v(c_plus_dark) v(c_minus_dark) v(xdark.xpix.vc)
+ v(pd_mid) v(event_mid) v(polarity_mid) v(c_plus_mid) v(c_minus_mid) v(xmid.xpix.vc)
run
let dark_rs = v(rs)
let mid_rs = v(rs)
let dark_pd = v(pd_dark)
let mid_pd = v(pd_mid)
let dark_event = v(event_dark)
let mid_event = v(event_mid)
let dark_polarity = v(polarity_dark)
let mid_polarity = v(polarity_mid)
let dark_c_plus = v(c_plus_dark)
let mid_c_plus = v(c_plus_mid)
let dark_c_minus = v(c_minus_dark)
let mid_c_minus = v(c_minus_mid)
let dark_vc = v(xdark.xpix.vc)
let mid_vc = v(xmid.xpix.vc)
write static.raw v(vdd) dark_rs mid_rs dark_pd mid_pd dark_event mid_event dark_polarity mid_polarity
+ dark_c_plus mid_c_plus dark_c_minus mid_c_minus dark_vc mid_vc
.endc
.end
