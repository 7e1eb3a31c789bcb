Four abutted pixel tiles: the selected tile drives col_aps, the other three are deselected

vsupply vdd 0 {vdd}
vcomp vcomp 0 0.3
vcmp col_cmp 0 0.9
isink col_aps 0 1.5u

* tile 1 selected; the deselected tiles sit 0.4 V higher, so any of them that
* conducted would pull col_aps up and cut the gain
vpd1 pd1 0 1.3
vpd0 pd0 0 1.7
vpd2 pd2 0 1.7
vpd3 pd3 0 1.7
vrs1 rs1 0 {vdd}
vrs0 rs0 0 0
vrs2 rs2 0 0
vrs3 rs3 0 0
vreset rst_n 0 {vdd}
vzero az 0 {vdd}

xdut vdd 0 vcomp col_aps col_cmp
+ pd0 rst_n rs0 az pd1 rst_n rs1 az pd2 rst_n rs2 az pd3 rst_n rs3 az pixel_array

.control
set num_threads=1
dc vpd1 1.23 1.37 0.14
let selected_gain = (v(col_aps)[1] - v(col_aps)[0]) / 0.14
echo "selected_gain = $&selected_gain"
.endc
.end
