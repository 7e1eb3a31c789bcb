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
     - The steps and dds benches at every corner. The headroom run at ff, 1.62 V and 70 C belongs to the
       crossing runs, which come with the corner work and are not run yet.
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
