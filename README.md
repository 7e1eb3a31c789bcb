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
Icarus and drives the column through kit buffers. It gives an array's row drivers the read row's address
with its select, auto-zero and reset pulses, and the addresses and pulses of each row's reset hold, which
sets the exposure apart from the frame (16 rows up to a frame of 240 to 1023 rows). One active pixel is
simulated in a column of 240 rows, and the other 239 pixels are one load instance with m = 239
(`cells/load_rows.spice`). The configurations include that file ahead of the extracted cells, because
ngspice multiplies the devices of an extracted cell only where it meets the instance first. The
co-simulation wrapper (`tb/sequencer_cosim.sv`) decodes their row lines as two row drivers would.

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
| `make scene` | Installs the Python package, builds the co-simulated sequencer, draws the layout and simulates the whole column (extracted) at typical for five frames, then prints the decoded event and DDS output of every frame |
| `make check` | Installs, draws the layout, runs the measurement tests (pytest), then `signoff run` whole on every configuration in `signoff/`, side by side |

`make scene CORNER=ss` runs another corner. `make modes` runs the mode-change benches (a change of exposure each way, with the active row first and last in the frame, at typical), which take about 21 minutes on four cores and run outside CI. `make layout` writes every cell's GDS to `build/gds/`,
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

Every figure below comes from the extracted layout: the column's benches simulate the netlists that Magic
extracts from each block's layout, with all 240 pixels of the column on its lines, and the benches' own
kit drivers are extracted from the kit's layout. The noise row is the model's estimate and the
model_agreement row compares the model with the column, both with the model's parameters from block runs
of the extracted layout at the corner. The sequencer rows are its Icarus testbench and reset test and the
stock OpenROAD flow, which no analog corner changes, so they are given once. Unless a row says otherwise,
the figures are those of the CI run of 2026-12-22 on a clean clone of commit a7f27cf (`.ci/run` with an
empty HOME and a read-only copy of shared/ beside it, exit 0 in 1752 s), in which `signoff run
signoff/column.toml` ended SIGNOFF PASS with its five planted faults caught, and every analog
configuration ended SIGNOFF PASS. The commits after it change the Makefile's scene target, documents and
comments only, and CI on commits dd06506 and a52143a gave the same figures and verdicts, exit 0 in 1802 s
and 1766 s.

| Row | Limit | tt (1.8 V, 27 C) | ss (1.62 V, 0 C) | ff (1.98 V, 70 C) |
|---|---|---|---|---|
| Scene decoded wrongly (function_typ, function) | 0 frames | 0 | 0 | 0 |
| 140 mV steps missed (detect_140) | 0 | 0 | 0 | 0 |
| 60 mV steps flagged (reject_60) | 0 | 0 | 0 | 0 |
| Same, ff at 1.62 V and 70 C (detect_140_low_supply, reject_60_low_supply) | 0 | | | 0 and 0 |
| Static scene events (static_fast_hot) | 0 | | | 0 |
| Vcomp step to latch level, 140 mV, the three-clock precharge included (compare_time) | 2 us | | 0.502 us | |
| Threshold sigma deep in the range, darker and brighter side, 30 samples (threshold_sigma_dark, threshold_sigma_bright) | 10 mV | 0.70 and 0.72 mV | | |
| Threshold sigma near the dark level, same (threshold_sigma_dark_near, threshold_sigma_bright_near) | 10 mV | 0.64 and 0.71 mV | | |
| DDS gain error, read from the pixel (dds_gain) | 3% | -0.38% | -0.53% | -0.34% |
| Column supply current (supply_current) | 20 uA | 19.0 uA | | |
| DDS loop phase margin, worse phase, pixel on col_aps (dds_stability) | 60 deg | 81.9 deg | 81.4 deg | 82.1 deg |
| Auto-zero loop phase margin (autozero_stability) | 45 deg | 89.8 deg | 85.6 deg | 90.4 deg |
| Precharge against the replica level, from near ground and near vdd after comparisons that read 1 and 0 (precharge_settling) | 1 mV | 0.46 mV | 0.10 mV | 0.43 mV |
| col_cmp capacitance at 20 MHz, 240 pixels on the line (column_load) | at least 1.4 pF | 1.56 pF | 1.60 pF | 1.51 pF |
| Frame-to-frame noise at vc, model estimate, worse level (noise) | 600 uV | 352 uV | 328 uV | 383 uV |
| Referred threshold, model against transistors, worse level (model_agreement) | 5 mV | 0.32 mV | 0.33 mV | 2.35 mV |
| Sequencer testbench failures (sequencer_bench) | 0 checks | 0 | | |
| Sequencer outputs unknown after reset (sequencer_reset) | 0 outputs | 0 | | |
| Sequencer routing and DRC violations (sequencer_routing) | 0 | 0 | | |
| Sequencer worst setup slack, slow and fast Liberty corners, 5% derate (sequencer_setup) | 0 ns | 47.7 ns | | |
| Sequencer worst hold slack, same (sequencer_hold) | 0 ns | 0.11 ns | | |
| DDS gain error, 60-row exposure at 70 C, from the dark read (dds_gain_exposed_hot) | 3% | | | -0.35% |
| 140 mV steps missed and 60 mV steps flagged, 60-row exposure at 70 C (detect_140_exposed_hot, reject_60_exposed_hot) | 0 | | | 0 and 0 |
| Same, 16-row exposure (detect_140_min_exposure, reject_60_min_exposure) | 0 | 0 and 0 | | |
| Static scene at 70 C, 8.17 ms frame, 240-row exposure (static_long_exposed) | 0 events | 0 | 0 | 0 |
| Static scene at 70 C, 8.17 ms frame (static_long_hot, stretch) | 0 events | no frame in range | no frame in range | no frame in range |

The scene reads the right event and polarity in every frame at every corner, with no closed latch
changing state while its strobe is low, and a DDS output within 0.5% of its expected value where the
difference lies in 0 to 0.3 V. The DDS row reads the active pixel through its follower, the sink and
the 239 load pixels every row, with photocurrents calibrated onto seven differences from 0 to 0.303 V
at col_aps (DDS zero 0.397, 0.397 and 0.396 V). At ff and 70 C a whole 2 ms frame saturates the analog
readout: a dark photodiode falls 447 mV, col_aps 378 mV, and dds_out reads 1.15 V, above the 1.0 V top
of its range (`signoff sim signoff/column.toml dds_dark_frame --corner ff`, 2026-12-22). With an exposure
of 60 rows (0.5 ms) a dark pixel's difference at col_aps is 119 mV, the DDS reads the pixel to -0.35%
with its zero at -4.1 mV (row dds_gain_exposed_hot), and the steps are decided right at the same
exposure. The stretch row keeps its whole-frame exposure and has nothing to judge: over
8.17 ms at 70 C every judged pixel falls below the follower's range. Row static_long_exposed judges the
same 8.17 ms frame with a 240-row exposure, and no static pixel flags an event at any corner. The
exposure, the frame length and what a change of exposure costs are in the datasheet's section "Exposure
and frame length".

The applied thresholds at nominal process, found with real comparisons at the row timing by the model
bench's threshold search in the same CI run, at two reference levels of pd: deep in the range (about
0.3 V below the dark level, the darker step first) and near it (about 0.05 V below, the brighter step
first).

| | tt | ss | ff |
|---|---|---|---|
| Darker threshold, deep and near | 104.6 and 103.4 mV | 102.7 and 102.2 mV | 112.1 and 108.9 mV |
| Brighter threshold, deep and near | 93.3 and 92.1 mV | 96.4 and 94.9 mV | 89.6 and 86.9 mV |
| Reference level of pd, deep and near | 1.539 and 1.788 V | 1.389 and 1.606 V | 1.266 and 1.540 V |

dVreject is 84 mV, from a follower gain of 0.844 at typical. At ff and 1.62 V with 70 C, detection is
shown for pd from that corner's dark level (1.24 V at the first comparison) down to 275 mV below it,
where col_aps stays at 0.27 V or more, just above the follower sink's compliance of 0.25 V (steps bench
at ff and 1.62 V, `signoff sim` on an earlier netlist, with the pixel before its vcomp line moved and
the load pixels' devices counted once, 2026-12-21, not run again since; the CI run's rows at that corner
hold). The
dark level at ff and 70 C falls by more than 0.3 V a frame, so at ff the scene's DDS differences lie
outside 0 to 0.3 V and only its decisions are judged there. The crossing runs are in doc/crossings.md.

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
| half_caps_plate | Caps drawn and netlisted at half its length, which roughly doubles the thresholds (and the model's) | row detect_140_low_supply (ff at 1.62 V, one steps run) |
| dds_unit_swapped | one C1 unit of the DDS drawn as C2, for a gain of 1.33 | row dds_gain_exposed_hot (ff, one dds run) |
| early_strobes | the sequencer unblanks the strobes one frame early | row sequencer_bench |
| narrow_ccomp_plate | a Ccomp plate drawn 1 um narrower than its schematic | the pixel's LVS (signoff/pixel.toml) |

## Model

python/dobcol/model.py is the column's model, one function a relation: the capacitive division at vc,
the threshold step's share at vc by Ccomp and by way of the photodiode's own coupling to vcomp and vc,
the thresholds referred to the photodiode with the offsets that the auto-zero leaves, the droop and
dark current over a frame, and the frame-to-frame noise at vc. The model bench (`python3 -m
dobcol.model_bench`, run by signoff at each corner) finds the column's thresholds at two reference
levels of pd, fills the model's parameters from block runs of the extracted layout at each level, and
takes the worse level for model_agreement and noise. It also prints pd's capacitance to vcomp and vc
summed from the extracted pixel (0.085 fF and 0.215 fF) and each noise term beside kT/C of the
capacitance that it charges. With the tt parameters of the deep level in the CI run, for example:

```python
from dobcol import model

pixel = model.Pixel(caps=105.6e-15, ccomp=105.2e-15, c_total=226.8e-15, follower_gain=0.854,
                    dvreject=0.084, injection=-1.65e-3, kick=1.48e-3, droop=-0.17e-3, frame=2e-3,
                    slope=153.0, reset_noise=366e-6, follower_noise=265e-6, autozero_noise=217e-6,
                    level_noise=28e-6, c_photodiode=25.5e-15, c_pd_vcomp=0.085e-15, c_pd_vc=0.213e-15)
darker, brighter = model.referred_thresholds(pixel)  # 0.1045 V and 0.0931 V at pd
noise = model.frame_noise(pixel)                     # 347e-6 V rms at vc
```

The reset term is .noise of the photodiode in the row's reset state, 366 uV at tt, below the 406 uV of
kT/C on its 25.1 fF, because the kit's pFET model gives a channel at zero drain bias about 0.86 of
4kT gds. The model bench prints both.

The datasheet (doc/datasheet.md) gives the column's ports, row timing and characteristics over the
corners, with the main curves and the changes from the original design.

## Layout

Each block is a gdstk script in `layout/` on the shared device functions of `layout/devices.py`, drawn
15 um wide under the pixel column. The slice stacks column_bias, dds, event_latch, comparator_stage,
comparator_load and threshold_switch under four pixel tiles. Every cell below ended SIGNOFF PASS in the
CI run named above (KLayout and Magic DRC, LVS with netgen, and its own row on the extracted netlist).

| Cell | Area | Wiring | Own row | tt | ss | ff |
|---|---|---|---|---|---|---|
| pixel | 225 um2 | 44.4 fF | follower gain, 0.80 to 0.90 | 0.843 | 0.838 | 0.846 |
| pixel_array (four tiles) | 900 um2 | 176.9 fF | gain of the selected tile, 0.80 to 0.90 | 0.843 | 0.838 | 0.846 |
| comparator_load | 182 um2 | 21.2 fF | current at 0.6 V, 1.8 to 2.2 uA | 1.963 | 1.960 | 1.966 |
| comparator_stage | 506 um2 | 70.9 fF | trip against the replica, 3 mV | +0.61 mV | -0.27 mV | +0.75 mV |
| threshold_switch | 94 um2 | 6.9 fF | settling into 12 pF, 500 ns | 93 ns | 127 ns | 75 ns |
| event_latch | 95 um2 | 27.6 fF | decoding and reset errors, 0 | 0 | 0 | 0 |
| dds | 2405 um2 | 292.5 fF | gain error, block driven alone, 2% | -0.26% | -0.19% | -0.34% |
| column_bias | 1326 um2 | 187.0 fF | sink current, 1.3 to 1.7 uA | 1.497 | 1.487 | 1.509 |
| slice | 5934 um2 | 854.8 fF | supply current at rest, 12 to 20 uA | 18.54 | 18.21 | 18.84 |

The two coupling capacitors of the pixel are 13.2 um by 3.63 um, stacked over the transistors and never
over the photodiode, with vc on their top plates and metal over the vc diffusion. A vss line runs between
the photodiode and the az row line, because the row's fringe otherwise pulled pd and, through the
follower, vc at the end of every auto-zero. The vcomp column line runs beyond the vss line, away from the
photodiode, and pd passes the vss and vcomp lines on li1 under a vss cover, which leaves 0.085 fF between
pd and vcomp (0.67 fF before). column_bias gives vbp its own 3 uA diode, so the comparator load's bias
holds while col_cmp swings in the precharge. The DDS capacitors are one line of 5 um units with a dummy
at each end and C1 and C2 interleaved about a common centre. The planted layout fault
(`tests/faults/narrow_ccomp_plate.patch`, a Ccomp plate drawn 1 um narrower) is caught by the pixel's
LVS.

![Pixel tile](doc/pixel.png)

The slice, 15 um by 396 um, is `doc/slice.png` (`make pictures` draws both).

## Run times

CI's time is its wall time on this machine's 8 cores. Core-minutes are each bench's runs added up from
the run folders of the CI run of a7f27cf, with the other benches beside them; CI's whole work is the CPU
time (user and system) of `.ci/run` and everything that it started.

| Run | Time |
|---|---|
| CI (`.ci/run`), whole, on a clean clone with an empty HOME | 29.2 min (1752 s) on commit a7f27cf, 30.0 min (1802 s) on dd06506 and 29.4 min (1766 s) on a52143a with the same benches |
| CI's whole work | 205 core-minutes (202.6 user and 2.3 system) on a7f27cf, 209 on dd06506 and 206 on a52143a |
| Of which: set-up, sizing tables, layout and tests | 1.3 min |
| Of which: `signoff run signoff/column.toml`, its rows | 25.3 min (1519 s), 196 core-minutes |
| Of which: its planted faults, after the rows | 2.5 min (152 s), one steps run and one dds run at ff |
| Threshold bench, 30 mismatch samples at tt, two levels, 8 to 10 runs a sample | 102 core-minutes, 3.4 min a sample |
| Scene bench, 960 sequenced rows, three corners | 40 core-minutes, 12.4 to 14.2 min a corner |
| Model bench, three corners (two threshold searches and block runs) | 16 core-minutes |
| Steps bench, six runs | 18 core-minutes |
| DDS bench, three corners and the exposed run at ff | 8 core-minutes |
| Static bench, seven runs | 6 core-minutes |
| Precharge, supply, stability, sequencer and sequencer flow | 7 core-minutes |
| The README's main command (`make scene`) on a fresh clone | 13.9 min |
| Mode-change benches (`make modes`), four runs at tt, outside CI | 73 core-minutes, 20.5 min on four cores |
| Sequencer flow (`make flow`) | about 3 min |
| Sizing tables (`make tables`) | 1.5 min |
| Datasheet curves (`make curves`) | 6.9 min beside the crossing runs |
| Crossing runs (`make crossings`) | 1 min |

CI took 29.2 to 30.0 minutes, under the 40 minutes it must take and near the 30 that the specification
aims at. Its whole work, 205 to 209 core-minutes, is over the 200 core-minutes that the project allows, so on a
machine of two cores CI would come close to its 120-minute stop. The threshold bench's mismatch
samples take half of it, and most of them need four runs a level (the design failure notes). The
earlier CI runs took 67 to 75 minutes, and 117 minutes on a machine of eight
2 GHz cores, because the scene took 60 minutes a corner with its closed latches held by a 50 ns step
limit and a charge tolerance of 1e-16 C. The scene now puts a breakpoint 40 ns before every line edge
and runs at the kit's default charge tolerance with a 100 ns limit. The design failure notes hold the
runs that led there.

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
