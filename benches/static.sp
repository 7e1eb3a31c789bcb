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
.include benches/load_gates.spice
xgates_dark vss xdark.xidle.xrows.vc xdark.xstage.replica_drain load_start load_gate_start
xgates_mid vss xmid.xidle.xrows.vc xmid.xstage.replica_drain load_start load_gate_start
cload_dark dds_dark 0 1p
cload_mid dds_mid 0 1p
iibias_mid ibias_mid 0 1u
ribias_mid ibias_mid 0 100meg

* the dark pixel sees its own junction leakage alone, and the mid pixel reaches drop_mid over its exposure
iphoto pd_mid 0 {drop_mid*cpd/exposure_time}

.tran 100n {3*frame + row_start + 50*tclk} 0 10u

.control
save v(vdd) v(rs) v(stb_p) v(stb_m) v(latch_rst_n)
+ v(pd_dark) v(event_dark) v(polarity_dark) v(c_plus_dark) v(c_minus_dark) v(xdark.xpix.vc) v(xdark.col_aps)
+ v(pd_mid) v(event_mid) v(polarity_mid) v(c_plus_mid) v(c_minus_mid) v(xmid.xpix.vc) v(xmid.col_aps)
run
* both columns share the row lines, so each gets its own copy under its prefix
foreach line rs stb_p stb_m latch_rst_n
  let dark_{$line} = v({$line})
  let mid_{$line} = v({$line})
end
foreach pixel dark mid
  let {$pixel}_pd = v(pd_{$pixel})
  let {$pixel}_event = v(event_{$pixel})
  let {$pixel}_polarity = v(polarity_{$pixel})
  let {$pixel}_c_plus = v(c_plus_{$pixel})
  let {$pixel}_c_minus = v(c_minus_{$pixel})
  let {$pixel}_vc = v(x{$pixel}.xpix.vc)
  let {$pixel}_col_aps = v(x{$pixel}.col_aps)
end
write static.raw v(vdd) dark_rs mid_rs dark_stb_p mid_stb_p dark_stb_m mid_stb_m dark_latch_rst_n mid_latch_rst_n
+ dark_pd mid_pd dark_event mid_event dark_polarity mid_polarity dark_c_plus mid_c_plus dark_c_minus mid_c_minus
+ dark_vc mid_vc dark_col_aps mid_col_aps
.endc
.end
