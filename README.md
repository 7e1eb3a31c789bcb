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
tables. CI (`.ci/run`) installs what it uses, builds from source, runs `make check` and prints
`signoff/pending`.

The configurations are `signoff/column.toml` (kind models), which holds every row of the specification
and runs the column's benches on the extracted netlists, and one of kind analog for each drawn cell
(pixel, comparator_load, comparator_stage, threshold_switch, event_latch, dds, column_bias), for the
four-tile array (pixel_array) and for the slice, each with DRC, LVS, extraction and one short row of
its own.

`signoff` is a required tool of this project: it is the sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Results

Every figure below was simulated on the schematics with estimated wire loads. No layout is drawn yet,
so none comes from an extracted netlist, and the Python model is not built yet, so none comes from the
model. Unless a row says otherwise, the figures are those of `signoff run signoff/column.toml` on
2026-12-20 (SIGNOFF FAIL at the time: the scene failed at every corner on a strobe glitch of the
sequencer's bridges in the first microseconds, since fixed). The scene figures come from the CI run of
the same day, on the commit that carries the fix, which ended SIGNOFF OPEN with every other row as in
the table.

| Row | Limit | tt (1.8 V, 27 C) | ss (1.62 V, 0 C) | ff (1.98 V, 70 C) | Source |
|---|---|---|---|---|---|
| Scene decoded wrongly (function_typ, function) | 0 frames | 0 | 0 | 0 | schematic, CI run |
| 140 mV steps missed (detect_140) | 0 | 0 | 0 | 0 | schematic |
| 60 mV steps flagged (reject_60) | 0 | 0 | 0 | 0 | schematic |
| Static scene events (static_fast_hot) | 0 | | | 0 | schematic |
| Vcomp step to latch level, 140 mV (compare_time) | 2 us | 0.168 us | 0.168 us | 0.168 us | schematic |
| Threshold sigma, darker side, 30 samples (threshold_sigma_dark) | 10 mV | 1.05 mV | | | schematic, mismatch |
| Threshold sigma, brighter side, 30 samples (threshold_sigma_bright) | 10 mV | 3.34 mV | | | schematic, mismatch |
| DDS gain error (dds_gain) | 3% | +0.79% | +0.74% | +0.83% | schematic |
| Column supply current (supply_current) | 20 uA | 12.2 uA | | | schematic |
| DDS loop phase margin, worse phase (dds_stability) | 60 deg | 82.2 deg | 81.7 deg | 82.4 deg | schematic |
| Auto-zero loop phase margin (autozero_stability) | 45 deg | 89.1 deg | 83.4 deg | 90.0 deg | schematic |
| Frame-to-frame noise at vc (noise) | 600 uV | not measured | | | model not built |
| Referred threshold, model against transistors (model_agreement) | 5 mV | not measured | | | model not built |
| Sequencer bench, reset test, routing and slack (sequencer_*) | | not measured | | | bench and flow not written |
| Static scene at 70 C, 8.17 ms frame (static_long_hot, stretch) | 0 events | 0 | 0 | 0 | schematic |

The compare_time figure is the one clock of precharge, during which the stage holds its output low, so a
darker step's comparison becomes correct when the precharge ends. The threshold at tt and nominal
process is 103.4 mV on the darker side and 93.0 mV on the brighter side (threshold bench, `signoff sim`
without mismatch), with dVreject = 84 mV from a follower gain of 0.844. The dark level at ff and 70 C falls by
more than 0.3 V a frame, so at ff the scene's DDS differences lie outside 0 to 0.3 V and only its
decisions are judged there.

Other figures, each from the run named beside it:

| Figure | Value | Run |
|---|---|---|
| vc change between the same instants of consecutive frames, static scene, ff | -0.04 mV | static bench at ff, in the sign-off run |
| Static bench at ff with gmin 1e-12 S against 1e-15 S | dark pd 1.375 V against 1.522 V, 0 events with either | static bench at ff with Gear integration (before the chgtol change), its deck rerun in ngspice with only the gmin option changed |
| DDS OTA gain at 0.4 V output | 68.2 dB (tt), 69.6 dB (ss), 65.5 dB (ff) | stability bench, `signoff sim` |
| Trip offset of the comparator stage | +0.33 mV (tt), -0.40 mV (ss), +0.97 mV (ff) | comparator bench, `signoff sim` while designing, before the stage's output delay gates were removed and before the chgtol change |
| Bias unit currents | 0.488 to 0.496 uA over tt, ss and ff | bias bench, `signoff sim` while designing, before the chgtol change |

The gmin run shows what the design review found: the simulator's default gmin alone pulls a dark
photodiode 147 mV further down in one frame at ff and 70 C.

## Run times

| Run | Wall time on 8 cores |
|---|---|
| Scene bench, one corner, 960 sequenced rows | 22 to 26 min in CI, beside the other benches |
| `signoff run signoff/column.toml`, whole | 26 to 31 min |
| CI (`.ci/run`), whole, on a clean clone with an empty HOME | 29 min (1764 s) |

The plan allowed 6 minutes for the scene bench at one corner. It takes longer (see the design failure
notes), and the scene at the three corners sets the length of CI.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `column.spice`, which wires them and is included by the benches |
| `benches/` | ngspice decks, one a bench, with shared supply and row-drive includes |
| `rtl/`, `tb/` | The row sequencer and its co-simulation wrapper |
| `python/dobcol/` | Raw-file reader, event decoding, the post scripts of the benches, and the command benches (steps, threshold search, stability) |
| `tables/` | gm/ID and comparator delay tables with their generators |
| `layout/` | The gdstk drawing scripts, one a cell, with the shared device functions in `devices.py` and the picture script |
| `crossings/` | The configuration of the crossing runs, which CI does not run |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest suite, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | Design review table, design failure notes, crossing runs and the layout pictures |
