* Start of the load pixels' floating gates
* In the array every row is auto-zeroed in its own slot, so between reads each load pixel's gate sits at
* or above the level that its auto-zero left, its input device conducts and its access device leaks from
* col_cmp. The benches never auto-zero the load row, so its gates start at that level instead: the
* replica's input device runs at the pixel's current density, and its gate is copied onto the load gates
* through a kit switch while load_start is high, in the first microsecond. The switch opens at the
* operating point, whose gmin and source stepping failed at ss with the load gates held.
vload_start load_start 0 pwl(0 0 0.1u 0 {0.1u + 1n} {vdd} 1u {vdd} {1u + 1n} 0)

.subckt load_gate_start vss gates level start
eimage image vss level vss 1
xswitch gates start image vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends load_gate_start
