* four pixel tiles abutted along the column, sharing the column lines
.subckt pixel_array vdd vss vcomp col_aps col_cmp
+ pd0 rst_n0 rs0 az0 pd1 rst_n1 rs1 az1 pd2 rst_n2 rs2 az2 pd3 rst_n3 rs3 az3
xtile0 vdd vss pd0 rst_n0 rs0 az0 vcomp col_aps col_cmp pixel
xtile1 vdd vss pd1 rst_n1 rs1 az1 vcomp col_aps col_cmp pixel
xtile2 vdd vss pd2 rst_n2 rs2 az2 vcomp col_aps col_cmp pixel
xtile3 vdd vss pd3 rst_n3 rs3 az3 vcomp col_aps col_cmp pixel
.ends pixel_array
