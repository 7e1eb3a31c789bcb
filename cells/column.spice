* Change-detection column: one active pixel, 239 load pixels and the column circuits
.subckt column vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo pd pd_idle rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus

* active pixel
xpix vdd vss pd rst_n rs az vcomp col_aps col_cmp pixel

* the other 239 rows, idle: row select and auto-zero off
xidle vdd vss pd_idle idle_rst_n vss vss vcomp col_aps col_cmp load_rows

xbias vdd vss ibias col_aps vbn vbp vbnc vbpc column_bias
xload vdd vss col_cmp vbp vbpc comparator_load
xstage vdd vss col_cmp pre cmp_en vbp vbpc vbn cmp_out comparator_stage
xthreshold vdd vss vcomp_rest vcomp_hi vcomp_lo cmp_hi cmp_lo vcomp threshold_switch
xdds vdd vss col_aps vref s dds_out vbn vbp vbnc vbpc dds
xlatch vdd vss cmp_out stb_p stb_m latch_rst_n c_plus c_minus event polarity event_latch
.ends column
