Pixel alone: follower gain from pd to col_aps with the column sink

vsupply vdd 0 {vdd}
vpd pd 0 1.3
vreset rst_n 0 {vdd}
vselect rs 0 {vdd}
vzero az 0 {vdd}
vcomp vcomp 0 0.3
vcmp col_cmp 0 0.9
isink col_aps 0 1.5u

xdut vdd 0 pd rst_n rs az vcomp col_aps col_cmp pixel

.control
set num_threads=1
dc vpd 1.23 1.37 0.14
let follower_gain = (v(col_aps)[1] - v(col_aps)[0]) / 0.14
echo "follower_gain = $&follower_gain"
.endc
.end
