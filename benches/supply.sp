Column supply current over consecutive row times of an unchanged scene
* every row time sequences the same pixel, so the column circuits switch as often as in the array
.param frame_period = {50/6e6}
.param cpd = 22f
.param drop_mid = 0.25

.include benches/supplies.spice
.include benches/row_drive.spice

.include cells/column.spice
xcol vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo pd pd_idle rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus column
.include benches/load_gates.spice
xgates_col vss xcol.xidle.xrows.vc xcol.xstage.replica_drain load_start load_gate_start
cload_dds dds_out 0 1p
iphoto pd 0 {drop_mid*cpd/2m}

.tran 100n {row_start + 12*frame} 0 2u
.csparam average_from = {row_start + 4*frame}
.csparam average_to = {row_start + 12*frame}

.control
save v(vdd) i(vsupply)
run
meas tran idd_avg avg i(vsupply) from=$&average_from to=$&average_to
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
