Change-detection column scene with the co-simulated row sequencer
.param frame_period = 2m
.param tclk = {1/6e6}
.param frame = {frame_period}
* integrated photodiode drop of each frame, and the photodiode capacitance they are scaled with
.param cpd = 22f
.param drop_base = 0.12
.param drop_bright = 0.32
.param first_row = 7.5833u

.include benches/supplies.spice

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"] delay={line_delay}
.include benches/sequencer_drive.spice
* the exposure stays at the whole frame
vselect exposure_select 0 0

.include cells/column.spice
xcol vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo pd pd_idle rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus column
.include benches/load_gates.spice
xgates_col vss xcol.xidle.xrows.vc xcol.xstage.replica_drain load_start load_gate_start
cload_dds dds_out 0 1p

* photocurrent, changed at the end of each frame's reset: two blanked frames at the base level,
* then brighter by 200 mV, darker by 200 mV back to the base, and static
.param i_base = {drop_base*cpd/frame}
.param i_bright = {drop_bright*cpd/frame}
.param change1 = {first_row + 43*tclk + frame}
.param change2 = {change1 + frame}
iphoto pd 0 pwl(0 {i_base} {change1} {i_base} {change1 + 1n} {i_bright} {change2} {i_bright}
+ {change2 + 1n} {i_base})

* The scene judges decisions and DDS outputs to 10%, so a looser tolerance than the short benches'
* serves, and it saves a third of the run time of 960 sequenced rows.
.option reltol=3e-3
* The breakpoints leave the quiet steps between two edges unchecked, and a 317 ns one still let a
* closed latch change state at ff, so the steps are held to 100 ns. The kit's default charge tolerance
* serves with both in place.
.option chgtol=1e-14
.tran 100n {4*frame + first_row + 50*tclk} 0 100n

.control
save v(vdd) v(rs) v(stb_p) v(stb_m) v(latch_rst_n) v(pd) v(event) v(polarity) v(c_plus) v(c_minus) v(dds_out) v(vref) v(xcol.col_aps)
run
let col_aps = v(xcol.col_aps)
write scene.raw v(vdd) v(rs) v(stb_p) v(stb_m) v(latch_rst_n) v(pd) v(event) v(polarity) v(c_plus) v(c_minus) v(dds_out) v(vref) col_aps
.endc
.end
