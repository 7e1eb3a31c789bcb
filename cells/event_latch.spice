* Comparison latches and event decoding
.subckt event_latch vdd vss d stb_p stb_m latch_rst_n c_plus c_minus event polarity

* Comparison latches
* C+ stores the inverted input and reads from Q_N, so a latch reset leaves C+ C- = 1 0, the no-change code,
* until the first strobe. The kit has no latch with a set input.
xinvert d vss vss vdd vdd d_n sky130_fd_sc_hd__inv_1
xlatch_plus d_n stb_p latch_rst_n vss vss vdd vdd latch_plus_q c_plus sky130_fd_sc_hd__dlrbp_1
xlatch_minus d stb_m latch_rst_n vss vss vdd vdd c_minus sky130_fd_sc_hd__dlrtp_1

* Decoding
* C+ C- = 0 1 cannot come from a working comparator and gives event 0, polarity 1 here.
xevent c_plus c_minus vss vss vdd vdd event sky130_fd_sc_hd__xnor2_1
xpolarity c_plus c_minus vss vss vdd vdd polarity sky130_fd_sc_hd__nand2_1

.ends event_latch
