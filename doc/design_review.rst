Design review of the column architecture
========================================

The plan was reviewed before any design work by reviewers who had only the specification and the plan.
Each finding below comes with a failing case, and the plan carries its fix. The last column names the test
or run that covers the finding in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With C1 from col_aps to the inverting input and C2 in feedback, a reset that raises col_aps from
       0.75 V to 1.00 V pulls the output down by 0.5 V to 0.0 V, so the DDS gives
       vref - 2(Vreset - Vaps) and clips beyond 0.12 V.
     - fatal
     - Non-inverting switched-capacitor amplifier: Cin samples col_aps against vref at the non-inverting
       input, and C1 = C2 set the gain to 1 + C1/C2 = 2 (vref 0.4 V, output 0.4 to 1.0 V).
     - The dds bench, whose gain error keeps its sign (row dds_gain), and the DDS check of the scene
       bench (rows function_typ and function).
   * - R2
     - M4, the comparator stage and an extra inverter inverted three times, so a darker pixel read
       C+ C- = 0 0 (brighter) and an unchanged one 0 1 (invalid).
     - fatal
     - No inverter before the latches. The chain is vc above trip, col_cmp low, stage output high,
       latch 1.
     - The steps bench (row detect_140) and the scene bench, which both start with one known step in
       each direction at typical.
   * - R3
     - The retention budget was written as 0.8 fA instead of 0.82 pA, and ngspice's default gmin of
       1e-12 S leaks 0.6 pA from vc and 1.8 pA from the photodiode, so droop and dark level would have
       measured the simulator.
     - serious
     - Budgets of 0.8 pA (0.2 pA for the 8.17 ms frame), gmin = 1e-15 S in the configuration, and the
       model's droop taken from a hold run at each corner.
     - The static bench at the fast corner (row static_fast_hot), which prints the change of vc between
       frames, and one recorded run of the static bench at both gmin settings (README, Results).
   * - R4
     - The kit junction of the photodiode leaks about 3.7 pA at 70 C, so a dark pixel falls about 0.3 V
       a frame, the whole DDS range at col_aps. The follower drops about 0.9 V at ss, 1.62 V and 0 C.
     - serious
     - Budgets corrected, bench levels set from the dark level at each corner, the scene's DDS check
       held only where the difference lies in 0 to 0.3 V, and a headroom run at ff, 1.62 V and 70 C.
     - The steps and dds benches at every corner, and rows detect_140_low_supply and
       reject_60_low_supply, the headroom run at ff, 1.62 V and 70 C. The crossing runs
       (`make crossings`) and their figures are in doc/crossings.md.
   * - R5
     - Transmission gates at 0.9 V need about 1.85 V at ss and 0 C. At about 1 MOhm into 12 pF, vcomp
       settles only 55% before the strobe and 60 mV steps get flagged.
     - serious
     - vcomp levels near 0.3 V, switched by nMOS devices sized for 12 pF.
     - The steps bench at ss (row reject_60) and the threshold switch's own bench, which prints the
       settling of vcomp.
   * - R6
     - A 140 mV step never flips the comparator after a vcomp step. The flips come with small steps,
       about 16 mV at vc, where gm4 x 16 mV into 0.45 to 0.65 pF takes up to 2 us for a full swing at ss,
       and compare_us as first defined measured nothing.
     - serious
     - col_cmp precharged to a replica of the trip level at each step, M4 in weak inversion, column
       lines kept out from under the vc plate, and compare_us defined as the time until the latch input
       is at its correct level and stays there (zero if it already is, a miss if it ends wrong).
     - The steps bench at ss (rows compare_time and reject_60), which prints the decision time of each
       comparison.
   * - R7
     - During auto-zero and for unchanged pixels the gain stage rests at its trip point, so latch and
       gate inputs draw 20 to 45 uA each, 3 to 11 uA on average against a 20 uA budget.
     - serious
     - The comparator stage works only while cmp_en is high and holds its output low otherwise.
     - The supply bench on an unchanged scene, with the latches on the column supply (row
       supply_current).
   * - R8
     - The auto-zero comes before the reset in each row, so frame 1 stores a photodiode that was never
       reset and frame 2 sees a change of 0.27 V or more.
     - serious
     - The sequencer blanks the latch strobes for two frames after reset, and the static and scene
       benches run one frame longer.
     - The static bench at the fast corner (row static_fast_hot), and the scene bench, whose post script
       counts a frame wrong when the co-simulated sequencer strobes a latch in either blanked frame.
   * - R9
     - As 239 separate instances the loads make about 2,100 devices, and five frames of full sequencing
       take 1 to 2.5 hours a corner.
     - serious
     - The loads are one pixel instance with m = 239, one frame is timed before the rest, and planted
       faults aim at short benches.
     - The scene bench's run time, recorded in the README beside the CI time.

Review of the first cut
-----------------------

The first cut was reviewed on its netlists, benches and waveforms by a reviewer who had only the
specification, the plan and the repository. Its findings are R10 to R17.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The steps bench ran steps of 155 to 160 mV and 44 to 45 mV and accepted anything from 140 to
       200 mV and 20 to 60 mV, so any threshold between about 46 and 155 mV passed it.
     - serious
     - The steps bench is a command bench that sets each frame's photocurrent from a first run, so
       the realised steps are 140 to 143 mV and 57 to 60 mV in both directions at two signal levels.
       A step outside its window stops the run with an error.
     - The steps bench (rows detect_140, reject_60, compare_time) and its tests of the windows and
       of the photocurrent correction.
   * - R11
     - The kit latch resets to 0, and C+ C- = 0 0 is the brighter code, so every pixel read brighter
       from reset until the first strobe of the third frame.
     - serious
     - C+ is a latch with both outputs (dlrbp) that stores the inverted comparator output and is read
       from Q_N, so a reset leaves C+ C- = 1 0, the no-change code.
     - The scene bench, which counts a blanked frame wrong when event reads 1 in it, the event_latch
       block row (decode of the reset state) and the same check in the steps and static benches.
   * - R12
     - Closed kit latches changed state in simulation at a long time step, with their gate low.
     - serious
     - Every post script that reads the latches counts a change of C+ or C- with its strobe low as
       an error. Gear integration with trtol = 1 and the latches' extracted layout cured the short
       benches. The scene's flips came in the first step after a quiet one, where the truncation test
       passes a jump of any size, and a 50 ns step limit in the scene deck cured them. What was tried
       is in the design failure notes.
     - The scene, steps, static and threshold benches at every corner, and the crossing runs.
   * - R13
     - The one-clock precharge left col_cmp 300 mV short of the replica level from a low start, and
       the threshold bench measured the static trip point, which differed from the applied threshold
       by up to 11 mV.
     - serious
     - The replica carries 4 uA (twice the pixel at the same density) and the precharge switch is
       2 um wide. The threshold bench finds the applied thresholds by bisection over real
       comparisons at the row timing, to 1 mV, at every corner.
     - The precharge bench (row precharge_settling, met since R19's fix) and the threshold
       bench (rows threshold_sigma_dark and threshold_sigma_bright) with its search tests.
   * - R14
     - Over the 8.17 ms frame at 70 C a dark pixel falls below the follower's range, so the stretch
       row was met by a pixel that could not see.
     - serious
     - The static bench judges a frame only while col_aps lies above the sink's compliance (0.25 V)
       at both comparisons, and a run with no frame in range fails.
     - Rows static_fast_hot and static_long_hot, and the static bench's tests of the range check.
   * - R15
     - With a strong signal at ff, 1.62 V and 70 C, col_aps fell below the sink's compliance and the
       darker threshold rose to about 123 mV.
     - serious
     - The steps bench takes its signal levels from the dark level of each corner, 50 mV and 133 mV
       below it, and the datasheet states this signal range for the low supply when hot.
     - Rows detect_140_low_supply and reject_60_low_supply (steps at ff with vdd = 1.62 V).
   * - R16
     - A supply step from 1.62 V to 1.98 V moves the hard reset level, so every static pixel reads
       darker once.
     - mode change
     - Stated in the datasheet. A reset drain from a reference is a candidate mode.
     - The datasheet's section on mode changes.
   * - R17
     - The scene bench takes 22 to 26 minutes a corner and sets the length of CI.
     - serious budget
     - The analog configurations run beside the models configuration in CI. Six recorded attempts to
       cut the scene's time (design failure notes) left it at 60 minutes a corner on the extracted
       netlists with the step limit of R12, because the looser charge tolerances brought back latch
       flips. R20 found the cause in the step control, and the scene now takes 13 to 15 minutes.
     - The CI time in the README. Met with R20's fix (33.5 minutes on 8 cores).

Cases from a second review of the plan
--------------------------------------

These two cases were numbered R18 and R19 when they were found. They are S1 and S2 here, because the
review of the drawn column numbers its findings from R18.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - Id
     - Case
     - Severity
     - Finding
     - Covered by
   * - S1
     - cmp_en and stb_m fall on the same edge at clock 30, so an early cmp_en could clear the C- input
       before the latch closes (and pre against stb_p at clock 17).
     - none
     - Already handled. The strobes are retimed to the falling clock edge and close at 16.5 and 29.5,
       half a clock (83 ns) before pre rises or cmp_en falls.
     - The steps and scene benches, which time every comparison with the real row timing.
   * - S2
     - A signed DDS gain error held only to a maximum would pass any low gain (a -15% error is below
       3).
     - none
     - Already handled. signoff fails a figure whose magnitude lies above a lone max, so the signed
       figure is judged by its size. The model's threshold error is defined as the largest absolute
       difference over both thresholds.
     - Row dds_gain at every corner, and the model bench's threshold_error_mv (row model_agreement).

Review of the drawn column
--------------------------

The drawn column was reviewed on its netlists, benches and one probed precharge run by a reviewer who had
only the specification, the plan and the repository. Its findings are R18 to R24. R22 (the sequencer's
array interface) came with the exposure control and is in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The dds bench drove col_aps from a PWL source through 40 kOhm and 1 pF, with no follower, sink
       or load pixels, so dds_gain was met with an ideal source in place of the pixel. At ff and 70 C a
       dark pixel falls 450 mV in a 2 ms frame and no difference lies inside 0 to 0.3 V.
     - serious
     - The dds bench runs the whole column and reads the active pixel every row, with photocurrents
       calibrated onto differences of 0 to 0.3 V at col_aps, and vref through 500 Ohm. The datasheet
       states that a whole 2 ms frame saturates the analog readout at ff and 70 C.
     - Row dds_gain at tt, ss and ff on the column, row dds_stability with the pixel on col_aps, and
       the dds_dark_frame bench for the datasheet.
   * - R19
     - The precharge missed by 2.75 to 3.16 mV because the comparator load's bias lines moved during
       the clock (vbp 2.7 mV and vbpc 32.5 mV at ss from the high start), not because of M4's Cgd.
     - serious
     - vbp has its own 3 uA pMOS diode, and vbpc runs at 0.48 uA. The precharge bench prints vbp, vbpc
       and vc at the end of each clock, and the failure note is corrected.
     - Row precharge_settling at tt, ss and ff, and the precharge bench at the ss 70 C crossing.
   * - R20
     - CI took 67 to 117 minutes because the scene's time steps, not its circuit, set its length, and
       the threshold search ran many short runs.
     - serious budget
     - The scene puts breakpoints 40 ns before every line edge at the co-simulation's own period and
       runs at the default charge tolerance with a 100 ns limit. The short benches take the same edge
       breakpoints and a 10 us quiet step but keep chgtol 1e-16, because the default tolerance let a
       closed latch change state in the threshold bench (design failure notes).
     - Rows function_typ and function at tt, ss and ff, and CI's recorded time in the README (33.5
       minutes on 8 cores, from 67 to 117 before).
   * - R21
     - The model's reset noise implied 31 fF at pd against about 25 fF, only the auto-zero term was
       printed beside its kT/C, the R4 row said the crossing runs were not run, and two benches fed
       vref through 10 kOhm and 1 pF.
     - minor
     - The model bench prints each noise term beside kT/C of the capacitance that it charges, every
       bench feeds vref through 500 Ohm, and the R4 row names the crossing runs.
     - The model bench's printout (row noise): at tt the reset term reads 366 uV from .noise against
       406 uV of kT/C on pd's 25.1 fF in reset, because the kit's pFET gives 0.86 of 4kT gds at zero
       drain bias (design failure notes). The benches themselves for vref.
   * - R23
     - The extracted pixel had 0.67 fF from pd to vcomp, so every vcomp step moved pd by about 2.2 mV
       and reached vc by a second path, about 2% of the direct one.
     - serious
     - vcomp runs away from pd and its contact with a vss line between them, and what coupling
       remains is a term of its own in the model.
     - The model bench's printout of pd's capacitance to vcomp and vc from the extracted pixel
       (0.085 fF and 0.215 fF), and row model_agreement (0.84, 1.36 and 2.65 mV at tt, ss and ff,
       against 3.8 to 4.7 mV before).
   * - R24
     - One threshold figure a corner, taken at one signal level, hid that the applied threshold moves
       with the level.
     - minor
     - The threshold bench finds both thresholds deep in the range and near the dark level and prints
       both, and the model agreement takes the worse level.
     - Rows threshold_sigma_dark and threshold_sigma_bright (deep), threshold_sigma_dark_near and
       threshold_sigma_bright_near, and row model_agreement.

Review of the exposure plan
---------------------------

The plan's section on exposure and frame length was reviewed by reading, by a reviewer who had only the
specification, the plan and the repository. Its findings are R25 to R29, and R22 from the review above
was built with them.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The sequencer drove one active and one idle row, the bench's view, where an array's row drivers
       need addresses, and an exposure shorter than the frame needs a second row pointer.
     - product
     - The sequencer gives the read row's address with its select, auto-zero and reset pulse, the row
       that enters its hold with a pulse at clock 50, and the row whose hold ends with a pulse at clock
       43. The co-simulation wrapper in tb/ decodes one active and one idle row from them, with a hold
       latch for each, as a row driver would.
     - Row sequencer_bench (its testbench keeps the hold latches of all 240 rows and checks every
       compared frame's exposure), row sequencer_reset, the flow rows, and the scene at tt, ss and ff
       (rows function_typ and function).
   * - R25
     - With a new exposure taken at a frame start, the rows below it were released in the frame before,
       still on the old value, so a change spoils two frames and not one.
     - serious
     - The strobes are blanked in the frame where a change takes effect and in the next. A change of
       frame length alone blanks nothing.
     - Row sequencer_bench (changes both ways in mid-frame, a change during a change's blanking, a
       frame-length change alone), and the mode-change benches (`make modes`) with a lit pixel whose level
       at the two exposures lies about 280 mV apart.
   * - R26
     - Blanked strobes leave an event stored before the change on the outputs for both blanked frames.
     - serious
     - latch_rst_n is pulsed for the first two clocks of the first blanked frame, before its first
       strobe.
     - Row sequencer_bench, and the mode-change benches, each changing the exposure right after a frame
       whose comparison of the active row was an event, with the active row first and last in the frame.
   * - R27
     - The photodiode integrates through its own row, so a short exposure moves both thresholds by the
       pixel's slope, to about 280 mV and 38 mV at one row.
     - serious
     - The exposure has a minimum of 16 rows, the shift is S x 20.5 / (50E - 39) on the brighter side
       and S x 7.5 / (50E - 39) on the darker one, and the model takes its slope from the exposure.
     - Rows detect_140_min_exposure and reject_60_min_exposure (the steps bench at 16 rows and tt, which
       prints the shift measured at pd beside the formula's), and the model's unit test of the shift.
   * - R28
     - The locked stretch row (8.17 ms at 70 C) has no exposure, so a whole-frame default leaves its pixel
       out of range, and giving it one would revise a locked row.
     - serious
     - The locked row keeps its definition and stays printed with its reason. A row of our own judges
       the retention of vc over the 8.17 ms frame with a 240-row exposure.
     - Row static_long_exposed at tt, ss and ff (70 C), the printed stretch row static_long_hot, and the
       datasheet.
   * - R29
     - A hold from clock 39 would leave the release kick out of the DDS's reset sample and put the dark
       pixel's output below the 0.4 V floor.
     - serious
     - The read row's reset stays the pulse of clocks 39 to 43, and the hold starts again at clock 50,
       after the DDS read.
     - Row dds_gain (the whole frame) and row dds_gain_exposed_hot (60-row exposure at ff), which print
       the DDS zero. The dds bench checks on rst_n that the pixel is free at its read.
   * - R39
     - Extracted load pixels were counted once, and on the full 1.6 pF col_cmp one precharge clock ended
       150 mV short.
     - serious
     - Load rows included ahead of the cells, and a three-clock precharge.
     - Rows column_load, precharge_settling and model_agreement.
