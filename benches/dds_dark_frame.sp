Dark pixel read by the DDS after one exposure, the whole 2 ms frame unless exposure is set
* No light reaches pd, so its fall over the exposure is the dark current's. The second read (row 1) is the
* one with a whole exposure of integration. The first reads pd from the end of the power-up reset.
.param frame_period = 2m

.include benches/supplies.spice
.include benches/row_drive.spice

.include cells/column.spice
xcol vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo pd pd_idle rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus column
.include benches/load_gates.spice
xgates_col vss xcol.xidle.xrows.vc xcol.xstage.replica_drain load_start load_gate_start
cload_dds dds_out 0 1p

.tran 100n {row_start + frame + 50*tclk - 10n} 0 2u
.csparam sampled_at = {row_start + frame + 37.9*tclk}
.csparam read_at = {row_start + frame + 49*tclk}
.csparam first_read_at = {row_start + 49*tclk}

.control
save v(pd) v(dds_out) v(xcol.col_aps)
run
let pd_sampled_v = 1e9
let aps_sampled_v = 1e9
let aps_reset_v = 1e9
let pd_reset_v = 1e9
let dds_out_v = 1e9
meas tran pd_sampled_v find v(pd) at=$&sampled_at
meas tran aps_sampled_v find v(xcol.col_aps) at=$&sampled_at
meas tran pd_reset_v find v(pd) at=$&first_read_at
meas tran aps_reset_v find v(xcol.col_aps) at=$&read_at
meas tran dds_out_v find v(dds_out) at=$&read_at
if pd_sampled_v > 1e8 or aps_sampled_v > 1e8 or pd_reset_v > 1e8 or aps_reset_v > 1e8 or dds_out_v > 1e8
  echo "Error: a read was not sampled"
else
  let pd_fall_v = pd_reset_v - pd_sampled_v
  let aps_fall_v = aps_reset_v - aps_sampled_v
  echo "dark_pd_fall_v = $&pd_fall_v"
  echo "dark_aps_fall_v = $&aps_fall_v"
  echo "dark_dds_out_v = $&dds_out_v"
end
.endc

.end
