# dob-change-column

dob-change-column is one column slice of a wake-on-motion image sensor in SKY130, for 1.62 to 1.98 V,
0 to 70 C and 2 ms frames. Each pixel keeps its previous frame as charge on the floating gate node vc of
an in-pixel comparator. One frame later it compares the new level against it twice, with the threshold
stepped up and then down by dVreject on vcomp, and two latches say whether the photodiode got brighter or
darker by more than 100 mV. A delta-difference sampling (DDS) stage reads the same pixel's analog value in
the same row time. The technique is in-pixel temporal change detection, after "CMOS Camera With In-Pixel
Temporal Change Detection and ADC" (IEEE JSSC, 2007), Section II.

The column is hand-written SPICE on the kit's devices, one block a file in `cells/`, sized from gm/ID and
delay tables that `make tables` generates in ngspice (`tables/`). A SystemVerilog row sequencer
(`rtl/sequencer.sv`) runs inside ngspice through d_cosim and Icarus and drives the column through kit
buffers. One active pixel is simulated in a column of 240 rows, and the other 239 pixels are one load
instance with m = 239.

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
| `make check` | Installs, runs the measurement tests (pytest), then `signoff run signoff/column.toml` whole |

`make scene CORNER=ss` runs another corner. `make tables` regenerates the sizing tables. CI (`.ci/run`)
installs what it uses, builds from source, runs `make check` and prints `signoff/pending`.

`signoff` is a required tool of this project: it is the sign-off. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Results

RESULTS_TABLE

## Repository

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and `column.spice`, which wires them and is included by the benches |
| `benches/` | ngspice decks, one a bench, with shared supply and row-drive includes |
| `rtl/`, `tb/` | The row sequencer and its co-simulation wrapper |
| `python/dobcol/` | Raw-file reader, event decoding, threshold search and the post scripts of the benches |
| `tables/` | gm/ID and comparator delay tables with their generators |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest suite, with inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | Design review table and design failure notes |
