Slice supply current at rest, tile 1 selected and every tile auto-zeroed

vsupply vdd 0 {vdd}
iibias ibias 0 1u
* references through the same 500 Ohm as in the column benches
vvref vref_source 0 0.4
rvref vref_source vref 500
vrest rest_source 0 0.3
rrest rest_source vcomp_rest 500
vhigh high_source 0 0.384
rhigh high_source vcomp_hi 500
vlow low_source 0 0.216
rlow low_source vcomp_lo 500

* tile 1 drives the column lines; auto-zero on in every tile gives vc a level
vpd0 pd0 0 1.5
vpd1 pd1 0 1.3
vpd2 pd2 0 1.5
vpd3 pd3 0 1.5
vreset rst_n 0 {vdd}
vzero az 0 {vdd}
vrs1 rs1 0 {vdd}
vrs0 rs0 0 0
vrs2 rs2 0 0
vrs3 rs3 0 0

* column controls at rest, sampling switches closed
vs s 0 {vdd}
vselect cmp_sel 0 0
vpre pre 0 0
venable cmp_en 0 0
vstrobe stb 0 0
vlatch latch_rst_n 0 0

xdut vdd 0 ibias vref vcomp_rest vcomp_hi vcomp_lo
+ pd0 rst_n rs0 az pd1 rst_n rs1 az pd2 rst_n rs2 az pd3 rst_n rs3 az
+ s cmp_sel cmp_sel pre cmp_en stb stb latch_rst_n dds_out event polarity c_plus c_minus slice

.control
set num_threads=1
op
let idd_ua = -i(vsupply)*1e6
echo "idd_ua = $&idd_ua"
print v(xdut.col_aps) v(xdut.col_cmp) v(xdut.vcomp) v(dds_out)
.endc
.end
