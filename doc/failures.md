# Design failures

Each entry is a failure met while designing the column, with its cause and the fix that went in. Figures
are from schematic simulations through `signoff sim` unless an entry says otherwise.

## Latch strobes closed on the edge that moved the comparator

The row timing closed the C+ latch at clock 17, the same rising edge that steps vcomp to vcomp_lo and
precharges col_cmp, and closed C- at clock 30 together with the step back to rest and the fall of cmp_en.
Only the delay of the analog path stood between the closing latch and a comparator output already heading
for the next decision, and cmp_en forces that output low. The sequencer now retimes both strobes to the
falling clock edge, half a clock early (stb_p 14.5 to 16.5, stb_m 27.5 to 29.5), so every latch has closed
before the edge that changes its input.

## column_bias operating point failed at ss with gmin = 1e-15 S

The first cascode-bias circuit put a triode device under a replica cascode, both gated by vbnc, and used
series-stacked half units. At ss, 1.62 V and 0 C the operating point hit a singular matrix at the triode
device's drain and then failed gmin and source stepping, because nodes between two devices that are off at
the initial guess have nothing to hold them once gmin is 1e-15 S. Each cascode bias is now a single narrow
long diode fed by one half-unit device, with no stacked nodes, and the operating point converges at every
corner, also with an ideal ibias sink.

## Bias current over budget from a length bin

The nMOS half unit at w=2 l=8 gave 0.295 uA instead of 0.25 uA, because the kit's model bin at L = 8 um
differs from the one at L = 4 um, so the bias drew 2.05 uA against its 2 uA budget and vbpc sat 50 mV low.
The half unit is now l=10 (0.24 uA), and the bias draws 1.99 uA.

## DDS OTA gain under 60 dB at 0.4 V output

At 0.4 V output the nMOS cascode had only 0.15 V across it (intrinsic gain about 35), and the L = 1 um
low-Vt input devices had low output resistance in parallel with the sinks, so the OTA gave 62 dB at tt and
59.2 dB at ff. Running the cascodes at higher current density lowered the folding node but took headroom
from the sinks. The nMOS cascodes and the input pair are now L = 2 um, which gives 65.5 to 69.6 dB at 0.4 V
output over the three corners, with the folding nodes near 0.24 V.

## Hold-phase loop gain at the wrong common mode

The DDS stability bench set the floating OTA inputs of the hold phase with `.nodeset` only, and leakage
pulled them to 0.06 V, so the loop gain was taken far from the operating point. The bench now sets their
DC through very large inductors, at the levels of a 0.3 V difference.

## Load pixels not multiplied

The 239 load pixels are one instance with m = 239, but ngspice passes an instance multiplier down only
to kit subcircuits whose own lines carry a literal `m`, so the loads counted as one pixel. Every kit device
line in the cells now carries `m=1`.

## Replica offset from binning

The trip replica in comparator_stage sat 11.5 mV away from the pixel at the same current density, because
a single 4 um device and a 1 um device fall in different model bins. M4 is now four 1 um devices, and the
replica is one of them at a quarter of the current.

## C+ always latched 0

With the row timing as first written, pre rose on the edge that closed the C+ latch and broke its hold
time, so C+ always stored 0. The strobes now close half a clock early (see the first entry).

## Photodiode never integrated at ff

The reset pMOS at L = 0.15 um leaks 2.6 nA/um at ff and 70 C, which held pd at vdd. It is now L = 0.5 um
(1.2 fA/um).

## Trip offset from the access switches

The trip offset was -1.4 mV at ss, because the narrow replica access switch dropped 5.1 mV against the
pixel's 3.3 mV. The replica now has four copies of the pixel access switch in series. At ff it was
+1.85 mV, because the idle pixels' low-Vt L = 0.15 um access switches leaked 95 nA and moved the auto-zero
level. The access switch is now low-Vt w=4 l=0.3 (15 nA for all 239).

## Fixed photocurrents missed the step classes

With fixed photocurrents the steps came out at 122 mV at ss, because the photodiode capacitance moves with
the corner, and scaling at ff gave a negative photocurrent. The steps bench now runs a short calibration
up to its first judged frame and scales the photocurrents to the planned steps before the full run.

## Sequencer and ngspice out of step

The first scene runs printed hundreds of "time reversal" errors from the Icarus shim. d_cosim cannot undo a
co-simulation step, and whenever a sequencer event fell inside an analog step it cut that step, after which
a rejected retry could land before the event. A clock from ngspice removed the errors but put two
breakpoints into every 167 ns clock period and ran six times slower. The clock now runs inside the
co-simulation, and d_cosim's output delay is 2.5 us, longer than the largest time step, so no step is ever
cut. Every line reaches the column 2.5 us after the sequencer changes it, which shifts the whole row and
changes no interval within it.

## Photodiode below ground at the operating point

The short benches start with the photocurrent flowing, so the operating point put pd at about -0.12 V with
its junction forward biased. The threshold bench then needed 19 Newton iterations a time point and did not
finish a sample in 14 minutes. Every short bench now holds the photodiodes in reset for the first
microsecond, and a threshold sample takes about 20 s.

## Kit latches lost their state between strobes

At ff and 70 C the static bench flagged an unchanged mid-range pixel as brighter, and the first full
sign-off run, which used Gear integration against that, missed a 140 mV step and flagged a 45 mV one at tt. In each case a latch had stored the right
value at its strobe and then changed with no strobe, either settling at its metastable point at a long
idle time step or falling from 1.98 V to 0 at the edge that closed it. A lone dlrtp_1 at ff, held at 1
while D fell, showed the same fall. The kit cells' inner nodes carry no junction capacitance and hold less
charge than ngspice's default chgtol of 1e-14 C, so the time-step control ignored their truncation error.
Gear integration only moved the failures. With chgtol = 1e-16 C in the configuration the lone latch holds
with either method, and the static and steps benches decode every frame.

## Scene bench over its time budget

The first scene run stopped at its 20-minute limit. One frame, 240 rows of full sequencing, had taken
about 4.5 minutes at one corner, and each row time has eleven edges of the column lines, each costing 15 to
20 time steps while the step grows back from a few picoseconds. The bench now stops right after the row
that reads the static frame (four frames and one row instead of five frames), uses kit buffers with fewer
devices and slower bridge edges, and sets reltol to 3e-3 in its own deck, because it judges only decisions
and DDS outputs to 10%. It still takes 22 to 26 minutes a corner in CI, over the 6 minutes planned for it, and its
limit is 40 minutes. The time is recorded in the README, and the budget stays unmet.

One more attempt was recorded with KLU as the linear solver. It took a quarter off the static bench at
ff (1 min 53 s against 2 min 31 s, run side by side), but Gear integration with trtol = 1 (against the
latch flips) and the extracted netlists more than made up for it: the scene at tt took 32 minutes on
the schematic under load, and on the extracted netlists it had not finished after 40 minutes. Its
limit is now 90 minutes, and CI took 51 minutes (3074 s) on 8 cores, over the 40 minutes aimed at.

With the 50 ns step limit (see the latch flips below) the scene takes 60 minutes a corner in CI. A
profile of its first 60 rows at tt (reltol 3e-3, chgtol 1e-16) gave 706 accepted and 223 rejected time
points a row, about 3.1 Newton iterations a point and 70% of the time in device evaluation. About 165
points a row come from the step limit and the rest from the seven groups of line edges, at 60 to 100
points each with steps from 10 ps to 1 ns. The charge tolerance sets the error bound on every node of
the column, because their charges are far below chgtol/reltol, so it was the next thing tried. trtol
moved nothing (2 and 7 gave the same points as 1 under Gear). What was run, whole scenes on the
extracted netlists, three corners side by side:

| Option in the scene deck | Points a row (first 60 rows, tt) | Whole scene | Latch flips |
|---|---|---|---|
| chgtol 1e-16 (kept) | 706 | 60 min a corner in CI | 0 at tt, ss and ff |
| chgtol 1e-15 | 497 | 67 to 69 min a corner, 550 000 points | C- at tt in blanked frame 1 |
| chgtol 1e-14 | 303 | 30 to 34 min a corner | C- at ss in frame 3, in a 0.59 ns step right after a 14.4 ns one that ended where stb_m's bridge edge began, 5 ns before the strobe opened |
| bypass = 1 | 746 | not run | not known |

With chgtol 1e-14 the frame's decision and DDS output were still right, because the strobe wrote the
latch again, but the flip is an error in the rows as they stand. Device bypass took about a fifth off the
time of each iteration in the 60-row run, and was not taken further, because it skips the evaluation of
devices on slowly moving nodes such as the floating gate. The scene keeps chgtol = 1e-16, and CI's length
stays over its aim and is listed in signoff/pending.

The cause of the flips was then found in the time-step control, not in the circuit, and the scene went
back to the kit's default charge tolerance. A voltage source on a node of its own puts corners 40 ns
before every line edge, so no quiet step ends on an edge, and the steps are held to 100 ns. The corners
follow the co-simulation's own period, because Icarus rounds the half clock to 83.333 ns and the deck's
1/6 MHz parts from it by 32 ns over the scene. How the corners are placed decides the cost, because
ngspice cuts its step at every breakpoint and grows it again from a fraction of the distance to the next
one. What was run on the first 1.2 ms of the scene at tt (144 rows, extracted netlists, chgtol 1e-14,
reltol 3e-3, 100 ns limit, each alone):

| Breakpoints | Accepted points | Newton iterations | Time |
|---|---|---|---|
| Two corners 1 ns apart at every half clock | 228 700 | 543 000 | 244 s |
| One corner at every half clock | 80 313 | 245 000 | 112 s |
| None | 34 735 | 183 000 | 78 s |
| One corner 40 ns before each of the 15 edge positions of a row | 43 506 | 184 000 | 72 s |

The first of these ran as whole scenes at tt, ss and ff, with no wrong frame and no closed latch changing
state at any corner, in 38 to 40 minutes a corner with three scenes and up to seven other runs on the
8 cores. The deck keeps the last, and with it whole scenes at tt, ss and ff decoded every frame right
with no closed latch changing state, in 13.1, 12.7 and 14.3 minutes beside each other (`signoff sim`),
and in 13 to 15 minutes a corner (42 core-minutes for the three) in the CI run of commit 5634b28. The
committed deck before it (chgtol 1e-16, 50 ns limit) took about 2.8 million iterations and 60 minutes a
corner in CI. ngspice landed on the start and both ends of a pulse's rise but missed
the start of its fall in all four sources of the first version of it, so each source now marks three
edges, and every corner was checked against the time points of the run.

## Strobe glitch at power-up in the scene

The first full sign-off run counted one wrong frame at every corner although every frame was decoded
correctly. The bridges between the co-simulated sequencer and the kit buffers held their outputs at half
the supply until the sequencer first drove them, 2.5 us into the run, and the latch strobes crossed
mid-rail on the way down. The bridges now hold an undriven line low, which also keeps both photodiodes in
reset until the sequencer takes over.

## Every pixel read brighter while the strobes were blanked

The kit latch resets to 0, and C+ C- = 0 0 is the brighter code, so after a latch reset every pixel
reported a brighter change until the first strobe of the third frame. C+ is now a latch with both
outputs (dlrbp_1) that stores the inverted comparator output through an inv_1 and is read from Q_N.
A reset then leaves C+ C- = 1 0, the no-change code, and the scene counts a blanked frame wrong when
event reads 1 in it.

## Steps bench ran easier steps than the rows

The steps bench ran steps of 155 to 160 mV and 44 to 45 mV and accepted anything from 140 to 200 mV and
20 to 60 mV. It is now a command bench. A first run with guessed photocurrents gives the pd level of
every frame, a straight line through them gives the dark level and the slope, and each frame's
photocurrent is then moved along the slope from its own point. The second run lands every step within
0.02 mV of its plan (141.5 mV and 58.5 mV), and a step outside 140 to 143 mV or 57 to 60 mV stops the
run with an error.

## Precharge left col_cmp 300 mV short

The quarter-size replica carried 0.5 uA, and from 0.2 V it could lift col_cmp (about 0.5 pF, more at the
high capacitor corner) only to 0.33 V in the one precharge clock. From vdd the 0.5 um precharge switch,
whose source sits near 0.7 V, slewed col_cmp down at about 3 uA and left it 50 mV high at ss. Three
attempts were recorded with the precharge bench at tt, ss and ff on the schematic:

| Attempt | From 0.2 V (mV) | From vdd (mV) |
|---|---|---|
| First cut, replica 0.5 uA, switch 0.5 um | -299 (tt) | +55 (tt) |
| Replica 4 uA (twice the pixel), switch 0.5 um | +0.2, -7.7, +3.2 | +4.2, +50.0, +5.6 |
| Replica 4 uA, switch 2 um | +0.3, -2.8, +0.7 | +2.9, +3.3, +3.4 |
| Replica 4 uA, switch 3 um | +0.0, -2.9, +0.6 | +2.7, +2.7, +2.7 |

The design keeps the 4 uA replica and the 2 um switch. That left 2.75 to 3.16 mV from the high start on
the extracted layout, which this note first put down to vc's coupling to d through M4. That coupling is
about 1 fF against 257 fF and moves vc by about 0.01 mV. The real cause is the comparator load's bias
lines. When col_cmp is released from vdd, the load's four source devices come out of triode and their
gate charge lands on vbp. With only the 1 uA input diode (about 100 kOhm) against some 2 pF of gates,
vbp fell 8 mV and was still 2.7 mV low at the end of the clock at ss. The replica and the load then
carry more current, so the replica level rose by about 3.7 mV and col_cmp followed it. vbn moved with
vbp and pulled vc 1.6 mV through Caps. vbpc fell 32.5 mV in the same clock but matters less, because
the cascodes stay saturated. Each line was held in turn by an ideal 100 pF capacitor in a copy of the
extracted ss deck, for diagnosis only:

| Held stiff | From 0.2 V (mV) | From vdd (mV) |
|---|---|---|
| nothing | +0.08 | +3.10 |
| vbp | -1.10 | +0.10 |
| vbpc | -0.05 | +2.62 |
| vbn | +0.04 | +2.51 |

Attempts on the bias lines (from 0.2 V and from vdd, in mV):

| Attempt | tt | ss | ff |
|---|---|---|---|
| 4 pF more on vbp (ideal) | | -0.88 / +1.52 | |
| vbp from its own diode at 2 uA (schematic bias) | +0.03 / +0.62 | -0.36 / +0.82 | +0.19 / +1.16 |
| vbp at 3 uA (schematic bias) | -0.20 / +0.11 | -0.55 / +0.28 | -0.07 / +0.60 |
| vbp at 3 uA, vbpc at 0.48 uA, extracted | -0.21 / -0.07 | -0.46 / +0.12 | -0.04 / +0.12 |

Decoupling alone would need about 4 pF of MIM (2000 um2) and still misses, because the 100 kOhm diode
recovers more slowly on a larger capacitor. column_bias now gives vbp its own pMOS diode of six units at
3 uA, fed from vbn, so the input diode drives only the vbn mirror and the vbnc source, and vbpc runs at
0.48 uA on a 0.42/5.5 um diode. vbp now moves 0.14 to 0.24 mV in the clock. The row is met at 0.21,
0.46 and 0.12 mV (tt, ss, ff) and 0.33 mV at ss, 1.62 V and 70 C, and the precharge bench prints vbp,
vbpc and vc at the end of each clock. The column takes 18.9 uA at typical, up from 15.6 uA. With the
bias lines held ideal, the low start still ends near -1 mV, because the switch's own charge reaches
col_cmp before pre's half crossing, so ss keeps the least margin.

The first drawing of the vbpc sink as one 4/10 um device left vbpc 21 to 29 mV low, because the wider
device falls in another model bin and carries more than two 2/10 um devices. It is drawn as two.

## Kit latches still changed state with chgtol = 1e-16

With the check that counts a latch change while its strobe is low, the static bench at ff found C- of
an unchanged dark pixel rising at clock 21 of its row, with stb_m low, right after a 248 ns time step.
Inside the dlrtp_1 the stack node between the feedback devices (a_654_47) jumped to 5.8 V in that step,
and the storage nodes swapped. Several nodes of the kit cells have no capacitance in the kit's SPICE
netlists, and with the trapezoidal rule they ring by about 10 mV from point to point. At a long step
Newton's iteration then settled the closed latch in its other state. What was run:

| Options | Result |
|---|---|
| chgtol = 1e-16 (the configuration until now) | static at ff: C- flipped at clock 21 of frame 2 |
| event_latch from its extracted layout | static at ff: the same flip, and two events |
| xmu = 0.4 (damped trapezoidal rule) | static at ff: the same flip |
| trtol = 1 | static at ff clean, but 10 of 30 threshold samples at tt had a flip |
| method = gear, trtol = 1 | static at ff clean, the failing threshold run clean, 30 of 30 threshold samples at tt clean (schematic, and again on the extracted layout) |
| method = gear, trtol = 1, KLU | scene at tt on the schematic: C+ flipped once, in blanked frame 0, with small steps at a row edge |
| reltol = 1e-4 | the failing threshold run clean, 79% more time points |

The configuration now uses Gear integration with trtol = 1, which does not ring and keeps the steps
short, and KLU, which took a quarter off the static bench. This is not a full cure: the one flip left in
the scene came with short steps, so the long step is not the only way in. The benches now run the
latches from their extracted layout, where every node has its junction and wiring capacitance, and the
check stays in every bench that reads the latches, so any flip that is left shows as a failed row.

In the CI run of 2026-12-21 on the extracted netlists, the steps, static and threshold benches had no
flip at any corner, but the scene had closed latches change state eight times over its three corners
(C- in blanked frames 0 and 1 at every corner, C- in frame 2 and C+ in frame 4 at ss). Each came right
after a step of 96 to 250 ns, and the next strobe wrote the right value back, so every frame's decision
and DDS output were right. The rows function_typ and function stay in signoff/pending until the flips
are cured. A 50 ns step limit in the scene alone was the next attempt.

The scene's flips were then traced on shortened runs that reproduce the CI runs' flips exactly. Every
flip came in the first step after a quiet step that ended on a sequencer edge (clock 30 of a row in the
blanked frames, where cmp_en and cmp_lo fall, and just before a strobe opens in the others). In 27 of
the 28 flips of the CI runs that first step h0 and the quiet step h1 before it gave h0/(h0 + h1) =
2 trtol reltol (0.006 at the scene's reltol of 3e-3), which is where ngspice's truncation test passes a
sudden jump of any size, so a rejected jump is retried at exactly the step where it passes. In that step
the storage node of the closed latch rose from 0 to 1.66 V and its stack node a_654_47 to 3.2 V, while
stb_m, latch_rst_n and D did not move. Why Newton's iteration reaches the other state there was not
found. What was run (tt, the first 1575 us; ss and ff, their two blanked frames):

| Options in the scene deck | Flips | Cost |
|---|---|---|
| as before (reltol 3e-3, steps up to 2 us) | tt 1, ss 17, ff 6 | |
| Sparse 1.3 in place of KLU | ss 0, ff 1 at a new instant | |
| bypass = 0, or trtol = 2 | the same flips, point for point | |
| reltol 5e-3 | a flip at the predicted ratio (0.01) | |
| reltol 1e-3 | 0 at tt, ss and ff | 60% more iterations |
| 100 ns step limit | 0 at tt, ss and ff | 16% more iterations |
| 50 ns step limit | 0 at tt, ss and ff | 20% more iterations |
| 20 ns step limit | 0 at tt and ff | 37% more iterations |
| 50 ns step limit, whole scene | 0 flips and 0 wrong frames at tt, ss and ff, in single runs and in the CI run of commit b3d97cb | 24% more points, 60 min a corner in CI |

The scene deck now holds its steps to 50 ns, which keeps the first step after a quiet one under 0.3 ns,
below the shortest flip step seen (0.46 ns). The short benches keep the default reltol of 1e-3 and had
no flip.

## Default charge tolerance flipped latches in the short benches

The short benches were tried with the kit's default charge tolerance (1e-14 C), with corners 40 ns before
every edge of the row in benches/row_drive.spice. In the threshold bench at tt, C- changed state with
stb_m low in run 5 (frame 3, 6023.25 us, clock 19.5 of the row), in a 1.1 ns step right after a 106 ns
one while the C- comparison was under way. With a corner at every half clock of the row as well, which
holds the steps inside the row under 83 ns, C- changed state in run 4 (frame 2, 4023.19 us, clock 19.1)
after steps that shrank from 20 ns to 0.5 ns while the comparator output moved under the closed latch.
So it is not only the long step. A model bench run at ss that started while row_drive.spice held the default tolerance stopped the same way (run 6, frame 2, 4024.48 us, clock 26.9). The latch's inner nodes hold about 1 fC, far below a tolerance of
1e-14 C, and the time-step control then ignores them while D moves. The same deck gave no flip with
chgtol 1e-15 or 3e-16, at 6 888 and 8 290 points against 9 661 at 1e-16, but one clean run is no proof.
The short benches keep chgtol 1e-16 from the configuration, and the corners 40 ns before each edge stay,
because the quiet steps between rows may now be longer. Their limit went from 2 us to 10 us, which took
22% of the points out of a threshold run (8 373 against 10 739) and moved pd by at most 0.02 mV.

## Auto-zero edge coupled into the photodiode in the drawn pixel

On the extracted pixel the fall of az moved vc by -8.1 mV, against -2.1 mV on the schematic, which put
the band's centre about 21 mV on the darker side at tt (applied thresholds of 121 mV and 78 mV). The
az row line ran along the top edge of the photodiode, and its fringe (0.27 fF) pulled pd down by 17.5 mV
at the edge, which reached vc through the follower and Caps. A vss line on met1 now runs between the
photodiode and the az row, and az reaches the T-switch gates on one vertical away from mid. The step at
az's fall is -2.1 mV, as on the schematic.

## Supply bench stopped on a time step under Gear integration

The supply bench runs rows back to back, so its rs pulse ended at the instant the next one began, and
Gear integration stopped with a time step too small in the rs buffer. rs now falls 5 ns before the end
of its row in every short bench.

## Model thresholds from hold runs that did not match the column's state

The model puts the offset of an unchanged pixel at vc (charge left by the auto-zero switch, az's kick
into the photodiode and the change of vc over a frame) into the referred thresholds. The first hold
runs measured that change in states the column never compares in, and the model's brighter threshold
came out 5 to 16 mV away from the threshold bench's. What was run, on the extracted layout:

| Hold run | Largest difference from the column (tt, ss, ff) |
|---|---|
| pd held at its level through 1 GOhm, vc read at the next row's clock 3.9 | tt: 11 mV. pd had not recovered from the first az, which moved vc from wherever the operating point left it, nor from the rs edge |
| pd pinned by a source, az twice, vc read at clock 37.5 of the next row | 9.4, 5.2, 15.7 mV. d's coupling to vc moved vc by millivolts as col_cmp swung after the comparisons |
| pd pinned, vc read at the end of the next precharge, vcomp's step taken out | 4.2, 4.4, 5.9 mV |
| The same, with the photodiode's integration between the clock-4 step measurement and each strobe | 3.8, 4.1, 4.7 mV |

The last is the model as built. Its darker thresholds lie within 0.9 mV of the column's, and the brighter
ones 3.8 to 4.7 mV below. About half of that gap is a ratio of a to b that is 2% above what the column
applies (2 mV on the mean of the two thresholds at every corner), whose cause was not found. The row
model_agreement (5 mV) is met at every corner with 0.3 mV to spare at ff.

The cause of that 2% was found later in the drawn pixel: vcomp coupled into pd (next entry), so each
vcomp step reached vc a second time through the follower and Caps. With that path as a term of the model,
the model agreed with the column within 0.93, 0.85 and 0.84 mV (tt, ss, ff) on the old pixel.

## Threshold line coupled into the photodiode in the drawn pixel

The extracted pixel had 0.67 fF from pd to vcomp on about 25 fF at pd, so every 84 mV vcomp step moved pd
by about 2.2 mV, and the step reached vc by a second path through the follower and Caps, 2.6% of the
direct one at tt. pd crossed under vcomp on met1, its met2 riser ran 0.25 um from vcomp for 4.2 um, and
Magic counts fringe out to 8 um, so the 5 um of vcomp beside the photodiode added 0.13 fF and the Ccomp
plate over pd's met1 run another 0.05 to 0.07 fF. What was extracted (`signoff extract` in a copy of the
tree):

| Attempt | pd to vcomp | Why it was dropped |
|---|---|---|
| li1 crossing under a vss plate and a vss met2 line beside the riser, vcomp in place | 0.220 fF | vcomp still ran beside the photodiode |
| The same, with vss met1 under vcomp along the photodiode | 0.215 fF | the strip does not block the fringe onto the diode |
| vss and vcomp lines swapped | 0.150 fF | the slice's straps use the vss line, and the slice's LVS merged col_cmp into vss |
| vdd and vcomp lines swapped, pd on met1 | 0.138 fF | pd's met1 still crossed vcomp |
| The same, pd on li1 under a vss cover from the riser | 0.067 fF | li1 over the az pull-up raised az to pd from 0.055 to 0.070 fF and az's kick from 1.46 to 2.43 mV at tt |
| The same, li1 only beyond the az line (kept) | 0.085 fF | |

vdd now runs beside the photodiode and vcomp beyond the vss line, and pd passes the vss and vcomp lines
on li1 under a vss cover. The model takes what remains as a term of its own (the threshold's share by way
of pd), 0.62% of the direct share at tt.

## Photodiode reset noise below kT/C

The model's reset noise (366 uV at tt) implied 31 fF at pd, where pd holds 25.1 fF in the row's reset
state (row selected, az low), which gives 406 uV of kT/C. The reset copy in the small-signal bench had
its row idle and az high, which is now the row's real reset state, and .noise then reads 355 uV. The rest
of the gap is the kit's pFET model, whose channel noise at zero drain bias is 0.86 of 4kT gds (its white
level against 4kT g at g = 48.4 uS), and the noise band, which ended at 10 GHz and lost 1.9% of the power
above the 296 MHz corner, so every .noise run now goes to 1 THz. The model keeps the .noise figure, as every one of its noise terms comes from
.noise, and the model bench prints kT/C beside it, so the difference stays in view (reset_noise_uv and
reset_kt_c_uv).

## Negative capacitance from a probe through the threshold switch

A probe current into vcomp through the threshold switch gave -0.41 pF for the threshold line, and the
first model run at tt stopped on a math domain error. The cause was not found. The line's capacitance now
comes from the current of the driven vcomp source (2.15 pF), and the bench checks that every capacitance
it reads is positive.

## A planted fault's build reinstalled the package

The first layout faults rebuilt their GDS with `make layout`, which runs the package set-up. Because the
fault copies had a newer pyproject.toml, pip reinstalled the package in editable mode from the copy, and
once the copy was deleted every `python3 -m dobcol` bench on the machine failed to import. The faults now
run the one layout script that they change.

## DDS gain row met with an ideal source in place of the pixel

The dds bench drove col_aps from a PWL voltage source through 40 kOhm and 1 pF, with no follower, sink or
load pixels, so the row dds_gain never saw the pixel that feeds the DDS in operation. The bench now runs
the whole column and reads the active pixel in every row, a frame of one row, with photocurrents that a
first run calibrates onto differences of 0 to 0.3 V at col_aps. Each read is lit only from half a clock
before its row to clock 36. With light through the whole row, a one-row integration ramps col_aps 240
times faster than a 2 ms frame, and the OTA's tracking lag would read as gain error. A straight-line
correction of the photocurrents, as the steps bench uses, left the top read 0.8 mV off after two passes
on a junction-like curve in the unit test, so the correction is a parabola through all reads. The worst
read is the 50 mV one that follows the 0.3 V read, where col_aps starts its reset level 1.5 mV low and is
still rising at the read clock (about 0.25 mV a clock at ff). Without it the gain errors are -0.25%,
-0.19% and -0.31% (tt, ss, ff). Its cause was not proven.

The stability bench fed col_aps of its two DDS copies the same way, from a source through 40 kOhm and
1 pF. Each copy now has the selected pixel's follower, the 239 load pixels and the comparator load on its
col_aps, with the hold phase driven at the photodiode. The DDS loop's phase margin moved from 81.87,
81.33 and 82.08 deg to 81.98, 81.38 and 82.15 deg (tt, ss, ff).

## Comparator bench kept the old strobe timing

The comparator block bench reported three wrong decisions at ss because C+ never latched 1. Its strobes
still closed on the rising clock edge at clocks 17 and 30, together with pre and cmp_en, which is the
hold-time fault of the first entry above. The column benches and the sequencer had moved to the falling
edges, but this bench, which no row reads, had not. Its strobes now run from 14.5 to 16.5 and from 27.5
to 29.5, and it reports no wrong decision at ss (0.168 us to the latch level, trip offset -0.63 mV).

## Sequencer placement failed in its old die

With the exposure, the frame length and the three row pointers, the synthesised sequencer grew from about
1400 um2 to 4800 um2 (479 cells), 173% of the old 60 um core, and global placement stopped (GPL-0301).
The die is now 120 um square with a 110 um core, 41% utilised at floorplan as before, and the routing,
setup and hold rows are met (47.7 ns setup and 0.10 ns hold slack from `python3 flow/run_flow.py`).

## Mode-change run stopped with pd below ground

The first mode-change run from 16 to 240 rows with the active row last in the frame stopped at 1.732 ms
with "Timestep too small ... trouble with node rs", at clock 49 of row 206, where no line moves. A saved
run to that instant showed pd at -0.10 V. Before its first read the active row is neither reset nor held,
and the light set for a 16-row exposure (35 pA) ran from time zero, so it had driven the photodiode's
junction into forward bias over 1.7 ms. The breakpoint sources alone ran to 4 ms without trouble. The
light now starts at the end of the active row's first reset, and the run goes through. Nothing in the
sequencer or the column changed.

## Mode-change post counted compared rows as blanked

The first post of the mode-change benches took the blanked frames after reset to run from the active
row's first select to its third, as the scene's post does. With the active row at 239 that window held
rows 0 to 238 of frame 2, which compare, and an event read there (a row with no pixel selected) counted
as a wrong frame. The window now runs from row 0 of frame 0 to clock 4 of row 0 of frame 2, so it holds the
two blanked frames and no compared row, and all four runs read 0 errors.

## Load pixels counted once in the extracted netlists

ngspice applies an instance's m by rewriting the lines of the subcircuit in one pass over the deck, and
it hands m on to a nested kit subcircuit only where the line carries an m when the pass reaches it. The
fix of "Load pixels not multiplied" gave every kit device line of the schematic cells `m=1`, but the
extracted pixel has none, and signoff puts the extracted cells ahead of the column in every deck. So
m = 239 reached the pixel's wiring capacitors and not its transistors and MIM capacitors, and every column
bench carried 240 pixels' wiring and two pixels' devices: col_cmp read 1.0 pF at 20 MHz instead of
1.56 pF, and vcomp and col_aps missed the plates and select devices of 239 rows. The load instance now
lives in cells/load_rows.spice, which the configurations include ahead of the cells, and every bench
takes its load pixels from it. Row column_load holds col_cmp to at least 1.4 pF.

## Precharge short on the full column

With all 240 pixels on col_cmp, the 4 uA replica slews the line up from ground at about 2.5 V/us, and one
clock of precharge left it far below the replica level after a comparison that read 1. The minus
comparison of a pixel near the darker threshold then starts leaning to 1, so the column flagged darker
steps several millivolts below the model's threshold and model_agreement missed its 5 mV. The precharge
bench now lets the pixel itself take col_cmp to where a comparison leaves it (0.03 to 0.04 V after one
that reads 1, 1.57 to 1.74 V after one that reads 0) and precharges with vcomp at rest, so the pixel
sinks exactly the load current. Attempts, from ground and from vdd (mV, extracted layout, `signoff sim
signoff/column.toml precharge --at pre_clocks=N`):

| Precharge | tt | ss | ff |
|---|---|---|---|
| one clock | -152.9 / +0.63 | -222.4 / +1.92 | -79.9 / +0.99 |
| two clocks | +0.18 / +0.37 | -1.53 / +0.12 | +0.55 / +0.57 |
| three clocks | +0.07 / +0.46 | -0.03 / +0.09 | +0.37 / +0.42 |

These runs held s low. At the crossing of ss, 1.62 V and 70 C that left the DDS's inverting input
floating at the operating point, which then failed (singular matrix at xdds.inn), so the bench now holds
s high, as it is through both comparisons of a row.

A one-clock precharge from ground would need some 10 uA in the replica, and the column already takes
18.9 of its 20 uA at tt. The sequencer therefore holds pre for three clocks (4 to 7 and 17 to 20). This
spends margin around the replica's slew limit, which is still there: each comparison now has 7.5 clocks
from the end of its precharge to its strobe instead of 9.5, and a 140 mV step reaches the latch 0.50 us
after its vcomp step instead of 0.17 us, because the stage output is held low through the precharge.

## Load gates never auto-zeroed in the benches

In the array every row is auto-zeroed in its own slot, so a load pixel's gate sits at or above its
auto-zero level, its input device conducts and holds d near ground, and its access device leaks from
col_cmp into d.
The benches never auto-zero the load row, and its gates stayed where the operating point left them
(0.22 V at tt), which hides that leakage at ff. benches/load_gates.spice now copies the replica's gate,
which runs at the pixel's current density, onto the load gates through a kit switch in the first
microsecond. With the switch already closed at the operating point, gmin and source stepping failed at
ss in the steps and threshold benches, so the switch closes at 0.1 us.

## Closed latch changed state in a mismatch sample

In the first full run with the three-clock precharge, sample 25 of the threshold bench at tt stopped in
its second run: C- changed state at 6022.17 us, clock 13 of frame 3, with stb_m low and D steady at vdd,
in a 29 ns step that followed quiet steps of 175 and 266 ns after the precharge ended at clock 7. The
short benches take steps of up to 10 us and have corners only 40 ns before line edges, so nothing held
the steps inside a comparison. benches/row_drive.spice now puts a corner at every half clock from the
end of each precharge to its strobe. The failing run then had no latch change with its strobe low, at
9 365 time points against 8 947.

## CI over its core-minute budget

The CI run of commit a7f27cf took 29.2 minutes on 8 cores but 205 core-minutes of CPU time, over the
project's 200. The threshold bench's 30 mismatch samples took 102 of them (96 in the CI run of ab514d5,
on the light load and without the half-clock corners), and 24 of the 30 needed eight runs, four a level.
A sample's first run lands about 1.5 mV below its request, because the photocurrents of that run come
from a guessed photodiode capacitance (25 fF), so the bracket takes one run more than a first run on its
aim would. A guess of 25.5 fF, the photodiode in the comparison at tt, was tried on three samples: 7, 7
and 9 runs against 8, 8 and 8, with the deep reference level 6 mV lower. It was not kept, and the budget
stays missed.

## Scene target failed on a fresh clone

`make scene` in a fresh clone stopped at once with "layout of pixel: there is no file
build/gds/pixel.gds", because the target built the sequencer but not the layout whose extracted
netlists the scene simulates. It now depends on the layout target, and a fresh clone ran it in 13.9
minutes with 0 wrong frames.
