# dob-change-column

dob-change-column is one column slice of a wake-on-motion image sensor in SKY130, for 1.62 to 1.98 V,
0 to 70 C and 2 ms frames. Each pixel keeps its previous frame as charge on the floating gate node vc of
an in-pixel comparator. One frame later it compares the new level against it twice, with the threshold
stepped up and then down by dVreject on vcomp, and two latches say whether the photodiode got brighter or
darker by more than 100 mV. A delta-difference sampling (DDS) stage reads the same pixel's analog value in
the same row time. The technique is in-pixel temporal change detection, after "CMOS Camera With In-Pixel
Temporal Change Detection and ADC" (IEEE JSSC, 2007), Section II.

The column is hand-written SPICE on the kit's devices, one block a file in `cells/`, sized from gm/ID and
delay tables that `make tables` generates in ngspice (`tables/`). Every block is drawn by a gdstk script
of its own in `layout/`, and the column's benches simulate the netlists that Magic extracts from those
layouts. A SystemVerilog row sequencer (`rtl/sequencer.sv`) runs inside ngspice through d_cosim and
Icarus and drives the column through kit buffers. One active pixel is simulated in a column of 240 rows,
and the other 239 pixels are one load instance with m = 239.

```
 rst_n rs az (row lines)                  vcomp_rest vcomp_hi vcomp_lo   cmp_hi cmp_lo
    |   |  |                                        |        |        |        |
 +--v---v--v-------------------+  vcomp  +----------v--------v--------v--------v--+
 | pixel (1 active, 239 loads) |<--------| threshold_switch (nMOS, levels ~0.3 V) |
 |  pd -> follower -> sf -Caps-+-vc      +----------------------------------------+
 |      vcomp -Ccomp----------/  |
 |  vc -> M4 -> access ---------+--col_cmp--> comparator_load (cascoded pMOS)
 |  auto-zero T-switch vc..d    |            comparator_stage (replica, precharge, enable)
 |  sf -> row select -----------+--col_aps-+        |  pre cmp_en stb_p stb_m
 +------------------------------+          |  +-----v----------------------------+
                                           |  | event_latch: C+ C- XNOR NAND     |--> event, polarity
 ibias -> column_bias (follower sink and   |  +----------------------------------+
           every bias voltage)             +--> dds (non-inverting SC, gain 2) ---> dds_out
                                                      vref, s
```

## Set-up and use

Two commands do all the set-up on a fresh machine of the project's kind (ngspice, Icarus, Verilator,
`signoff` and the SKY130 PDK under `$PDK_ROOT` come with it):

| Command | What it does |
|---|---|
| `make scene` | Installs the Python package, builds the co-simulated sequencer and simulates the whole column at typical for five frames, then prints the decoded event and DDS output of every frame |
| `make check` | Installs, draws the layout, runs the measurement tests (pytest), then `signoff run` whole on every configuration in `signoff/`, side by side |

`make scene CORNER=ss` runs another corner. `make layout` writes every cell's GDS to `build/gds/`,
`make pictures` redraws the layout pictures in `doc/`, `make crossings` runs each block's shortest bench
at the crossings of the operating ranges (doc/crossings.md), and `make tables` regenerates the sizing
tables in `build/tables/`. Sign-off requires the committed copies in `tables/` to equal them, so copy
them over after a cell or the kit changes. CI (`.ci/run`) installs what it uses, builds from source, runs `make check` and prints
`signoff/pending`.

The configurations are `signoff/column.toml` (kind models), which holds every row of the specification
and runs the column's benches on the extracted netlists, and one of kind analog for each drawn cell
(pixel, comparator_load, comparator_stage, threshold_switch, event_latch, dds, column_bias), for the
four-tile array (pixel_array) and for the slice, each with DRC, LVS, extraction and one short row of
its own.

`signoff` is a required tool of this project: it is the sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Results

Every figure below comes from the extracted layout: the column's benches simulate the netlists that
Magic extracts from each block's layout, and the benches' own kit drivers are extracted from the kit's
layout. The noise row is the model's estimate and the model_agreement row compares the model with the
column, both with the model's parameters from block runs of the extracted layout at the corner. The
sequencer rows are its Icarus testbench and reset test and the stock OpenROAD flow, which no analog
corner changes, so they are given once. Unless a row says otherwise, the figures are those of the CI
run of 2026-12-21 on a clean clone (`.ci/run`, commit b3d97cb, exit 0), in which `signoff run
signoff/column.toml` ended SIGNOFF OPEN with only precharge_settling failing and listed in
`signoff/pending`, its five planted faults were all caught, and every analog configuration ended SIGNOFF
PASS. CI on commit 814d728 (the sequencer's testbenches moved onto the co-simulation wrapper) gave
the same figures and verdicts, exit 0.

| Row | Limit | tt (1.8 V, 27 C) | ss (1.62 V, 0 C) | ff (1.98 V, 70 C) |
|---|---|---|---|---|
| Scene decoded wrongly (function_typ, function) | 0 frames | 0 | 0 | 0 |
| 140 mV steps missed (detect_140) | 0 | 0 | 0 | 0 |
| 60 mV steps flagged (reject_60) | 0 | 0 | 0 | 0 |
| Same, ff at 1.62 V and 70 C (detect_140_low_supply, reject_60_low_supply) | 0 | | | 0 and 0 |
| Static scene events (static_fast_hot) | 0 | | | 0 |
| Vcomp step to latch level, 140 mV (compare_time) | 2 us | | 0.169 us | |
| Threshold sigma, darker side, 30 samples (threshold_sigma_dark) | 10 mV | 0.50 mV | | |
| Threshold sigma, brighter side, 30 samples (threshold_sigma_bright) | 10 mV | 0.46 mV | | |
| DDS gain error (dds_gain) | 3% | -0.28% | -0.22% | -0.34% |
| Column supply current (supply_current) | 20 uA | 15.6 uA | | |
| DDS loop phase margin, worse phase (dds_stability) | 60 deg | 81.8 deg | 81.2 deg | 82.0 deg |
| Auto-zero loop phase margin (autozero_stability) | 45 deg | 89.7 deg | 82.8 deg | 90.8 deg |
| Precharge against the replica level after one clock (precharge_settling) | 1 mV | 2.75 mV | 3.10 mV | 3.16 mV |
| Frame-to-frame noise at vc, model estimate (noise) | 600 uV | 340 uV | 317 uV | 367 uV |
| Referred threshold, model against transistors (model_agreement) | 5 mV | 3.8 mV | 4.1 mV | 4.7 mV |
| Sequencer testbench failures (sequencer_bench) | 0 checks | 0 | | |
| Sequencer outputs unknown after reset (sequencer_reset) | 0 outputs | 0 | | |
| Sequencer routing and DRC violations (sequencer_routing) | 0 | 0 | | |
| Sequencer worst setup slack, slow and fast Liberty corners, 5% derate (sequencer_setup) | 0 ns | 47.8 ns | | |
| Sequencer worst hold slack, same (sequencer_hold) | 0 ns | 0.10 ns | | |
| Static scene at 70 C, 8.17 ms frame (static_long_hot, stretch) | 0 events | no frame in range | no frame in range | no frame in range |

The scene reads the right event and polarity in every frame at every corner, with no closed latch
changing state while its strobe is low, and a DDS output within 0.6% of its expected value where the
difference lies in 0 to 0.3 V. Its deck holds the time step to 50 ns, because ngspice otherwise let a
closed kit latch land in its other state in the first step after a quiet one (design failure notes).
The precharge row is the column's own, and its three attempts are in the design failure notes. The
stretch row has nothing to judge: over 8.17 ms at 70 C every judged pixel falls below the follower's
range, which is the dark current's limit on the frame period.

The applied thresholds at nominal process, found by the threshold bench with real comparisons at the row
timing (`signoff sim` of the threshold bench at each corner without mismatch, on the extracted layout,
2026-12-21):

| | tt | ss | ff |
|---|---|---|---|
| Darker threshold | 105.8 mV | 104.0 mV | 113.8 mV |
| Brighter threshold | 94.1 mV | 97.1 mV | 90.0 mV |

dVreject is 84 mV, from a follower gain of 0.844 at typical. At ff and 1.62 V with 70 C, detection is
shown for pd from that corner's dark level (1.24 V at the first comparison) down to 275 mV below it,
where col_aps stays at 0.27 V or more, just above the follower sink's compliance of 0.25 V (steps bench
at ff and 1.62 V, `signoff sim` on the extracted layout before the pixel's last change, 2026-12-21). The dark level at ff and 70 C falls by more than 0.3 V a frame, so at ff the scene's DDS
differences lie outside 0 to 0.3 V and only its decisions are judged there. The crossing runs are in
doc/crossings.md.

Two figures of the first cut, on the schematic, are kept because the design review names them:

| Figure | Value | Run |
|---|---|---|
| Static bench at ff with gmin 1e-12 S against 1e-15 S | dark pd 1.375 V against 1.522 V, 0 events with either | static bench at ff with Gear integration, its deck rerun in ngspice with only the gmin option changed, 2026-12-20 |
| DDS OTA gain at 0.4 V output | 68.2 dB (tt), 69.6 dB (ss), 65.5 dB (ff) | stability bench, `signoff sim`, 2026-12-20 |

The gmin run shows what the design review found: the simulator's default gmin alone pulls a dark
photodiode 147 mV further down in one frame at ff and 70 C.

## Planted faults

Each planted fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each
must turn a passing check into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| swapped_polarity | the event decoding reads the polarity output the wrong way round | the measurement tests (pytest) |
| dds_gain_halved | the DDS's nominal gain typed as 1 | the measurement tests (pytest) |
| half_caps_plate | Caps drawn and netlisted at half its length, which roughly doubles the thresholds (and the model's) | row detect_140 |
| dds_unit_swapped | one C1 unit of the DDS drawn as C2, for a gain of 1.33 | row dds_gain |
| early_strobes | the sequencer unblanks the strobes one frame early | row sequencer_bench |
| narrow_ccomp_plate | a Ccomp plate drawn 1 um narrower than its schematic | the pixel's LVS (signoff/pixel.toml) |

## Model

python/dobcol/model.py is the column's model, one function a relation: the capacitive division at vc,
the thresholds referred to the photodiode with the offsets that the auto-zero leaves, the droop and
dark current over a frame, and the frame-to-frame noise at vc. The model bench (`python3 -m
dobcol.model_bench`, run by signoff at each corner) fills its parameters from block runs of the
extracted layout and compares its thresholds with those that the threshold bench finds on the column.
With the tt parameters of that bench, for example:

```python
from dobcol import model

pixel = model.Pixel(caps=105.6e-15, ccomp=105.3e-15, c_total=226.8e-15, follower_gain=0.857,
                    dvreject=0.084, injection=-1.60e-3, kick=1.51e-3, droop=-0.96e-3, frame=2e-3,
                    slope=114.0, reset_noise=366e-6, follower_noise=273e-6, autozero_noise=199e-6,
                    level_noise=44e-6)
darker, brighter = model.referred_thresholds(pixel)  # 0.1055 V and 0.0902 V at pd
noise = model.frame_noise(pixel)                     # 340e-6 V rms at vc
```

The datasheet (doc/datasheet.md) gives the column's ports, row timing and characteristics over the
corners, with the main curves and the changes from the original design.

## Layout

Each block is a gdstk script in `layout/` on the shared device functions of `layout/devices.py`, drawn
15 um wide under the pixel column. The slice stacks column_bias, dds, event_latch, comparator_stage,
comparator_load and threshold_switch under four pixel tiles. Every cell below ended SIGNOFF PASS in the
CI run named above (KLayout and Magic DRC, LVS with netgen, and its own row on the extracted netlist).

| Cell | Area | Wiring | Own row | tt | ss | ff |
|---|---|---|---|---|---|---|
| pixel | 225 um2 | 43.7 fF | follower gain, 0.80 to 0.90 | 0.843 | 0.838 | 0.846 |
| pixel_array (four tiles) | 900 um2 | 174.2 fF | gain of the selected tile, 0.80 to 0.90 | 0.843 | 0.838 | 0.846 |
| comparator_load | 182 um2 | 21.2 fF | current at 0.6 V, 1.8 to 2.2 uA | 1.963 | 1.960 | 1.966 |
| comparator_stage | 506 um2 | 70.9 fF | trip against the replica, 3 mV | +0.61 mV | -0.27 mV | +0.75 mV |
| threshold_switch | 94 um2 | 6.9 fF | settling into 12 pF, 500 ns | 93 ns | 127 ns | 75 ns |
| event_latch | 95 um2 | 27.6 fF | decoding and reset errors, 0 | 0 | 0 | 0 |
| dds | 2405 um2 | 292.5 fF | gain error, 2% | -0.26% | -0.20% | -0.34% |
| column_bias | 1178 um2 | 139.9 fF | sink current, 1.3 to 1.7 uA | 1.497 | 1.487 | 1.509 |
| slice | 5780 um2 | 804.9 fF | supply current at rest, 12 to 20 uA | 15.29 | 15.25 | 15.32 |

The two coupling capacitors of the pixel are 13.2 um by 3.63 um, stacked over the transistors and never
over the photodiode, with vc on their top plates and metal over the vc diffusion. A vss line runs
between the photodiode and the az row line, because the row's fringe otherwise pulled pd and, through
the follower, vc at the end of every auto-zero. The DDS capacitors are one line of 5 um units with a
dummy at each end and C1 and C2 interleaved about a common centre. The planted layout fault
(`tests/faults/narrow_ccomp_plate.patch`, a Ccomp plate drawn 1 um narrower) is caught by the pixel's
LVS.

![Pixel tile](doc/pixel.png)

The slice, 15 um by 385 um, is `doc/slice.png` (`make pictures` draws both).

## Run times

| Run | Wall time on 8 cores |
|---|---|
| Scene bench, one corner, 960 sequenced rows, extracted netlists, 50 ns step limit | 60 min in CI, beside the other benches; over 90 min in CI on a 2 GHz machine |
| Model bench, one corner (threshold search and block runs) | about 10 min |
| Sequencer flow (`make flow`) | about 5 min |
| Sizing tables (`make tables`) | 3 min |
| Datasheet curves (`make curves`) | 16 min on a loaded machine |
| Threshold bench, 30 mismatch samples and the nominal run at tt | 21 min alone |
| Crossing runs (`make crossings`) | 1 min |
| CI (`.ci/run`), whole, on a clean clone with an empty HOME | 75 min (4520 s) on commit b3d97cb; 67 min (3993 s) on commit 814d728; 117 min (7042 s) on commit 7a8d0f6 on a 2 GHz machine, failed (see below) |

The plan allowed 6 minutes for the scene bench at one corner and 30 minutes for CI. Both are over, and
CI's length is listed in `signoff/pending`. The scene at the three corners sets the length of CI, and the
planted faults, which rerun their rows after it, add 12 to 23 minutes.

CI on commit 7a8d0f6 ran on a machine of eight 2 GHz cores and exited with an error. The scene bench
had not finished after its 90-minute time-out at any corner, so function_typ and function gave no value.
Every other row was as in the table above, precharge_settling failed as listed, the five planted faults
were caught (in 23 minutes), the committed sizing tables equalled their generators' output, and all nine
analog configurations ended SIGNOFF PASS. The scene's time-out is now 150 minutes. CI has not been run
whole since that change. The design failure notes hold the
attempts to shorten the scene, the last two with a looser charge tolerance, which brought back a latch
flip at one corner each.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `column.spice`, which wires them and is included by the benches |
| `benches/` | ngspice decks, one a bench, with shared supply and row-drive includes |
| `rtl/`, `tb/` | The row sequencer, its co-simulation wrapper, its self-checking testbench and its reset test |
| `flow/` | The sequencer's configuration and script for the kit's stock OpenROAD flow |
| `python/dobcol/` | Raw-file reader, event decoding, the post scripts of the benches, the command benches (steps, threshold search, stability, sequencer) and the model with its bench |
| `tables/` | gm/ID and comparator delay tables with their generators |
| `layout/` | The gdstk drawing scripts, one a cell, with the shared device functions in `devices.py` and the picture script |
| `crossings/` | The configuration of the crossing runs, which CI does not run |
| `curves/` | The configuration and plotting script of the datasheet's curves, which CI does not run |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest suite, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | Datasheet with its curves, design review table, design failure notes, crossing runs and the layout pictures |
