Column supply current in the idle row slots of a long frame, where no column line moves
* Row 0 is read and the load row reset as in the supply bench, then every line stays still, as in the
* slots after the 240 rows of a frame longer than 240 rows. A held exposure (exposure below the frame)
* keeps both rows in reset through the slots, so the photocurrent then flows through the reset device.
.param frame_period = {981*50/6e6}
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

* slots 4 to 11 of the frame, and their second half alone to show that the current has settled
.tran 100n {row_start + 12*row} 0 2u
.csparam average_from = {row_start + 4*row}
.csparam settled_from = {row_start + 8*row}
.csparam average_to = {row_start + 12*row}

.control
save v(vdd) i(vsupply) v(rst_n) v(rs)
run
meas tran idd_avg avg i(vsupply) from=$&average_from to=$&average_to
meas tran idd_late avg i(vsupply) from=$&settled_from to=$&average_to
meas tran rst_n_mid find v(rst_n) at=$&settled_from
let idd_idle_ua = -idd_avg*1e6
let idd_idle_late_ua = -idd_late*1e6
echo "idd_idle_ua = $&idd_idle_ua"
echo "idd_idle_late_ua = $&idd_idle_late_ua"
echo "rst_n_idle_v = $&rst_n_mid"
.endc
.end
