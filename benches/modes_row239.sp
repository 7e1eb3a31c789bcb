Mode-change bench of the whole column, active row 239
.param active_row = 239
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_modes_row239.vvp"] delay={line_delay}
.include benches/modes.spice
.end
