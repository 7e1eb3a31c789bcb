Mode-change bench of the whole column, active row 0
.param active_row = 0
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_modes_row0.vvp"] delay={line_delay}
.include benches/modes.spice
.end
