comparator stage trip point against its own precharge level

.param ramp_time = 40u

vsupply vdd 0 {vdd}

* bias levels as column_bias makes them
ireference vbp 0 1u
xreference vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 ad=0.28 as=0.425 pd=2.28 ps=3.425
icascode vbpc 0 0.24u
xcascode_diode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=11 ad=0.1197 as=0.1197 pd=1.41 ps=1.41 m=1
isink vdd vbn 0.5u
xsink_diode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.57 as=0.57 pd=4.57 ps=4.57 m=1

* Stage held in precharge, so its col_cmp sits at the replica level. A col_cmp
* load of 0.5 pF stands for the column line.
xprecharged vdd 0 level vdd vdd vbp vbpc vbn level_out comparator_stage
cline_level level 0 0.5p

* Enabled stage, col_cmp ramped up and back down through 1 kOhm
vramp ramp_in 0 pwl(0 0.45 {ramp_time} 0.8 {2*ramp_time} 0.45)
rramp ramp_in col_cmp 1k
xdut vdd 0 col_cmp 0 vdd vbp vbpc vbn cmp_out comparator_stage
xload cmp_out 0 0 vdd vdd cmp_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save level col_cmp cmp_out
tran 10n 80u 0 20n

let rail = 0.5*vecmax(v(cmp_out))
meas tran replica_level find v(level) at=1u
meas tran rise_trip find v(col_cmp) when v(cmp_out)=$&rail fall=1
meas tran fall_trip find v(col_cmp) when v(cmp_out)=$&rail rise=1 td=40u
let trip_offset_mv = 1000*((rise_trip + fall_trip)/2 - replica_level)
let hysteresis_mv = 1000*(rise_trip - fall_trip)
echo "trip_offset_mv = $&trip_offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
