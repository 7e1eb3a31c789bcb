* Supplies, bias sink and reference levels of the column benches

.param dvreject = 0.084
.param vcomp_level = 0.3
.param vref_level = 0.4

* supplies and references
vsupply vdd 0 {vdd}
* the drivers have their own supply, so vdd carries the column current alone
vdrive vdd_drive 0 {vdd}
vground vss 0 0
iibias ibias 0 1u
ribias ibias 0 100meg
vvref vref_source 0 {vref_level}
rvref vref_source vref 500
vrest rest_source 0 {vcomp_level}
rrest rest_source vcomp_rest 500
vhigh high_source 0 {vcomp_level + dvreject}
rhigh high_source vcomp_hi 500
vlow low_source 0 {vcomp_level - dvreject}
rlow low_source vcomp_lo 500

