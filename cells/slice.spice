* Column slice: four pixel tiles over the column circuit
.subckt slice vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo
+ pd0 rst_n0 rs0 az0 pd1 rst_n1 rs1 az1 pd2 rst_n2 rs2 az2 pd3 rst_n3 rs3 az3
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus

xarray vdd vss vcomp col_aps col_cmp
+ pd0 rst_n0 rs0 az0 pd1 rst_n1 rs1 az1 pd2 rst_n2 rs2 az2 pd3 rst_n3 rs3 az3 pixel_array

xbias vdd vss ibias col_aps vbn vbp vbnc vbpc column_bias
xload vdd vss col_cmp vbp vbpc comparator_load
xstage vdd vss col_cmp pre cmp_en vbp vbpc vbn cmp_out comparator_stage
xthreshold vdd vss vcomp_rest vcomp_hi vcomp_lo cmp_hi cmp_lo vcomp threshold_switch
xdds vdd vss col_aps vref s dds_out vbn vbp vbnc vbpc dds
xlatch vdd vss cmp_out stb_p stb_m latch_rst_n c_plus c_minus event polarity event_latch
.ends slice
