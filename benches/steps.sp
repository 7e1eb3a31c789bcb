Photodiode steps of 160 mV and 45 mV in both directions at two signal levels
.param frame_period = 2m
.param cpd = 22f
* integrated photodiode drop of each frame; frames 0 and 1 are blanked, frames 2 to 10 are judged
.param drop0 = 0.10
.param drop1 = 0.10
.param drop2 = 0.26
.param drop3 = 0.10
.param drop4 = 0.145
.param drop5 = 0.10
.param drop6 = 0.26
.param drop7 = 0.42
.param drop8 = 0.26
.param drop9 = 0.305
.param drop10 = 0.26

.include benches/supplies.spice
.include benches/row_drive.spice

.include cells/column.spice
xcol vdd vss ibias vref vcomp_rest vcomp_hi vcomp_lo pd pd_idle rst_n rs az idle_rst_n
+ s cmp_hi cmp_lo pre cmp_en stb_p stb_m latch_rst_n dds_out event polarity c_plus c_minus column
cload_dds dds_out 0 1p

* photocurrent of frame k flows from the end of the reset in frame k-1
.param scale = {cpd/frame}
.param edge = {row_start + 43*tclk}
iphoto pd 0 pwl(0 {drop0*scale} {edge} {drop0*scale}
+ {edge + 1n} {drop1*scale} {edge + frame} {drop1*scale}
+ {edge + frame + 1n} {drop2*scale} {edge + 2*frame} {drop2*scale}
+ {edge + 2*frame + 1n} {drop3*scale} {edge + 3*frame} {drop3*scale}
+ {edge + 3*frame + 1n} {drop4*scale} {edge + 4*frame} {drop4*scale}
+ {edge + 4*frame + 1n} {drop5*scale} {edge + 5*frame} {drop5*scale}
+ {edge + 5*frame + 1n} {drop6*scale} {edge + 6*frame} {drop6*scale}
+ {edge + 6*frame + 1n} {drop7*scale} {edge + 7*frame} {drop7*scale}
+ {edge + 7*frame + 1n} {drop8*scale} {edge + 8*frame} {drop8*scale}
+ {edge + 8*frame + 1n} {drop9*scale} {edge + 9*frame} {drop9*scale}
+ {edge + 9*frame + 1n} {drop10*scale})

.tran 100n {10*frame + row_start + 50*tclk} 0 2u
.csparam frame = {frame}
.csparam row_start = {row_start}
.csparam tclk = {tclk}
.csparam scale = {scale}
.csparam planned_step = {drop2 - drop1}

.control
save v(vdd) v(rs) v(pd) v(event) v(polarity) v(c_plus) v(c_minus) v(xcol.cmp_out)

* The photodiode capacitance moves with the corner, so a short run up to the first judged frame
* measures the step that the first-guess scale gives, and the full run uses the corrected scale.
let calibration_end = row_start + 2*frame + 50*tclk
let first_compare = row_start + frame + 4*tclk
let second_compare = first_compare + frame
tran 100n $&calibration_end 0 2u
meas tran level_first find v(pd) at=$&first_compare
meas tran level_second find v(pd) at=$&second_compare
let corrected = scale*planned_step/(level_first - level_second)
echo "calibrated photocurrent scale $&corrected A/V, first guess $&scale A/V"
alterparam scale = $&corrected
reset
run
let cmp_out = v(xcol.cmp_out)
write steps.raw v(vdd) v(rs) v(pd) v(event) v(polarity) v(c_plus) v(c_minus) cmp_out
.endc
.end
