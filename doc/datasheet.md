# dob-change-column datasheet

dob-change-column is one column of a wake-on-motion image sensor in SKY130, for 1.62 to 1.98 V and 0 to
70 C. Each pixel keeps its previous frame as charge on the gate node vc of an in-pixel comparator. One
frame later the column compares the new photodiode level against it twice, once with the threshold
stepped up and once stepped down, and reports whether the pixel got brighter or darker by more than the
100 mV rejection band at the photodiode. A delta-difference sampling (DDS) stage reads the same pixel's
analog value in the same row time. The technique is in-pixel temporal change detection, after "CMOS
Camera With In-Pixel Temporal Change Detection and ADC" (IEEE Journal of Solid-State Circuits, 2007).

A column is 15 um wide. It holds 240 pixel tiles of 15 um by 15 um above a column circuit 336 um long
(threshold switch, comparator load and stage, event latches, DDS and bias). In an array the columns
share the row drivers, the sequencer, the bias generator and the three threshold levels.

## How a frame works

A frame is 240 rows of 50 clocks at 6 MHz (8.33 us a row, 2 ms a frame). In its row, a pixel is selected
(rs) and its follower drives col_aps, which the DDS samples while s is high. The column then steps vcomp
from vcomp_rest to vcomp_hi and latches the comparator's decision as C+, steps it to vcomp_lo and latches
C-, and returns vcomp to rest. vcomp reaches vc through Ccomp, and the photodiode's change since the last
frame reaches vc through the follower and Caps, so each comparison asks whether the change is above or
below one side of the band. With az high the comparator is auto-zeroed, which stores this frame's level
on vc for the next one. Then the photodiode is reset to vdd (rst_n low), and col_aps rises by the
integrated signal, which the DDS amplifies by 2 against vref.

| C+ | C- | event | polarity | Meaning |
|---|---|---|---|---|
| 1 | 1 | 1 | 0 | darker by more than the band (the photodiode ended higher) |
| 0 | 0 | 1 | 1 | brighter by more than the band |
| 1 | 0 | 0 | 1 | no change, and the state after a latch reset |
| 0 | 1 | 0 | 1 | cannot come from a working comparator; read as no change |

For example, a pixel whose photodiode ends 140 mV higher than in the frame before lifts vc by about
56 mV. That is more than the 39 mV that a vcomp step moves vc, so both comparisons find vc above the
trip level and the column reports a darker event.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | column supply; the logic drivers have their own |
| ibias | bias | 1 uA drawn out of the column | from the array's bias generator |
| vref | input | 0.4 V | DDS reference |
| vcomp_rest | input | 0.3 V | threshold level at rest and during auto-zero |
| vcomp_hi, vcomp_lo | input | 0.3 V plus and minus 84 mV | fixed at every corner |
| rst_n, rs, az | input, one set a row | rail to rail | photodiode reset, row select, auto-zero |
| s, cmp_hi, cmp_lo, pre, cmp_en, stb_p, stb_m, latch_rst_n | input | rail to rail | from the row sequencer |
| dds_out | output | vref + 2 (Vreset - Vaps), 0.4 to 1.0 V | settled by clock 49 |
| event, polarity | output | rail to rail | valid from clock 30 to clock 14 of the next row |

The row sequencer (rtl/sequencer.sv) runs from the 6 MHz clock and drives the column lines above and the
array's row drivers. It gives the row drivers two addresses and their pulses rather than decoded lines.
Each row driver keeps a hold latch, which the hold pulse sets for hold_row and the release pulse clears for
release_row, and it asserts its row's reset while read_reset names its row or its latch is set.

| Port | Direction | Width | Notes |
|---|---|---|---|
| clk, reset_n | input | 1 | 6 MHz, asynchronous reset |
| exposure | input | 10 | rows, 16 to the frame length, taken at a frame start |
| frame_rows | input | 10 | rows, 240 to 1023, taken at a frame start |
| s, cmp_hi, cmp_lo, pre, cmp_en, stb_p, stb_m, latch_rst_n | output | 1 each | column lines |
| read_row | output | 8 | row read in this slot |
| rs, az, read_reset | output | 1 each | select, auto-zero and reset pulse of read_row |
| hold_row, hold_pulse | output | 8, 1 | row that enters its reset hold, and the one-clock pulse at clock 50 |
| release_row, release_pulse | output | 8, 1 | row whose hold ends, and the one-clock pulse from clock 43 |

dVreject (84 mV) is the band times the follower gain at typical, so vcomp_hi and vcomp_lo must come from
levels that do not track the corner. The inputs from the sequencer are buffered by sky130_fd_sc_hd
drivers, and the benches drive every line through such a buffer.

## Row timing

Clock numbers count 6 MHz clocks from the start of the row. The latch strobes are moved to the falling
clock edge, so each latch has closed half a clock (83 ns) before the edge that moves its input.

| Clock | Lines | Action |
|---|---|---|
| 0 | rs, s rise | pixel selected, DDS samples col_aps |
| 4 | cmp_hi, pre (three clocks), cmp_en | vcomp to vcomp_hi, col_cmp precharged to clock 7 |
| 14.5 to 16.5 | stb_p | C+ latched |
| 17 | cmp_lo, pre (three clocks) | vcomp to vcomp_lo, col_cmp precharged to clock 20 |
| 27.5 to 29.5 | stb_m | C- latched, event and polarity valid |
| 30 | cmp_lo, cmp_en fall | vcomp back to rest |
| 31 to 37 | az | auto-zero, this frame stored on vc |
| 38 | s falls | DDS holds |
| 39 to 43 | rst_n low | hard reset of the photodiode to vdd |
| 49 | | dds_out read |
| 50 | rs falls, hold_pulse | next row, and the row just read held in reset when the exposure is shorter than the frame |
| 43 of the release slot | release_pulse | hold ends, the photodiode starts its exposure |

The row sequencer makes these lines from a 6 MHz clock and holds the latch strobes low for the first two
frames after reset and after a change of exposure (see below).

## Exposure and frame length

At 70 C the photodiode's dark current, not the light, sets how long a pixel can integrate, so the
exposure is set apart from the frame. After its read a row is reset by its usual pulse (clocks 39 to 43,
so both DDS samples carry the kick of the reset's release), held in reset again from clock 50 and
released at clock 43 of the row slot that lies the exposure before its next read. The frame is set in
rows too. A frame of more than 240 rows reads the same 240 rows and then leaves every column line still
until the next frame. With the defaults, an exposure of the whole frame and 240 rows, the timing is
exactly that of the table above and no row is ever held.

| Setting | Range | Default | Figure | Source |
|---|---|---|---|---|
| Frame length | 240 to 1023 rows (2 ms to 8.5 ms) | 240 rows | | sequencer testbench (240 and 981 rows) |
| Exposure | 16 rows to the frame length | the frame length | | sequencer testbench (16, 100, 240 and 500 rows) |
| Longest exposure that keeps a dark pixel in range at 70 C | ff 1.98 V, tt 1.8 V, ss 1.62 V | | 189, 153 and 118 rows | runs of the dark pixel and the DDS on the extracted layout, see below |
| Longest exposure at each corner's own temperature | tt 27 C, ss 0 C | | the whole frame | model bench (dark fall 5.2 and 0.28 mV a frame) |
| Threshold shift at the shortest exposure, S = 0.3 V | brighter and darker | | 8.1 and 3.0 mV | formula below, steps run at 16 rows |
| Cost of an exposure change | | | two blanked frames and a latch reset | sequencer testbench, mode-change bench |
| Cost of a frame-length change alone | | | none | sequencer testbench |
| Column supply current, 240-row frame | tt | | 19.0 uA | CI, supply bench |
| Column supply current, 981-row frame | tt | | 16.1 uA | supply and idle runs, see below |

**Dark pixel at 70 C.** A dark pixel stays in range while col_aps stays above the sink's 0.25 V and its
DDS output, with 0.3 V of signal on top of the dark drop, stays below the top of the DDS's linear range.
That top, where a 25 mV step of col_aps still moves dds_out by 2 within 1%, lies at 1.64 V (ff), 1.44 V
(tt) and 1.29 V (ss) at 70 C (`signoff sim signoff/column.toml dds_range --corner X --at temp=70`, which
drives the DDS alone through 40 kOhm and 1 pF). The dark drop over each exposure comes from `signoff sim
signoff/column.toml dds_dark_frame --corner X --at temp=70 --at exposure=E` on the extracted layout with
all 240 pixels (runs of 2026-12-22 at 190 rows at ff, 155 at tt and 120 at ss, whose col_aps falls of
321, 222 and 146 mV are scaled linearly to the top of the range). The DDS range sets the limit at every
corner, and at ss the sink's compliance would allow about 200 rows by the same scaling. The case of ff at
1.62 V and 70 C, where col_aps comes nearest the compliance, was not run. The steps and DDS rows at ff
and 70 C use 60 rows (0.5 ms), where a dark pixel's difference at col_aps is 119 mV.

**Thresholds at short exposures.** The photodiode keeps integrating through its own row, from clock 4
to the strobes and to the end of the auto-zero at clock 37, which stores the reference. A pixel S below
its reset level at clock 4 after an exposure of E rows therefore moves the brighter threshold by about
S x 20.5 / (50E - 39) and the darker one by S x 7.5 / (50E - 39), which is why the exposure has a
minimum of 16 rows. The model takes its signal slope from the exposure in the same way. The steps run at
16 rows and tt (row detect_140_min_exposure) measures the shift at pd as 4.6 mV on the brighter side and
-0.1 mV on the darker side at S = 0.23 V. pd also moves with the row's line edges, by -0.9 mV and
-2.1 mV at the whole frame, and without that part the run gives 5.4 and 2.0 mV against 5.8 and 2.1 mV
from the formula.

**Supply current in each mode.** An idle row slot draws 15.2 uA at tt, the column's bias alone
(`signoff sim signoff/column.toml supply_idle --corner tt`, 2026-12-22), so a 981-row frame averages
(240 x 18.98 + 741 x 15.20) / 981 = 16.1 uA. The hold adds only the photocurrent through the reset
device, a few pA, which the run cannot resolve.

## Electrical characteristics

Each figure gives its source (extracted layout, schematic or model) and the run that made it. The corners
are tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high) and ff (1.98 V, 70 C, resistors
and capacitors low). Min and max are over these corners unless a row says otherwise.

Figures marked CI are from the CI run named in the README (`signoff run signoff/column.toml` on a clean
clone, commit a7f27cf), on the extracted layout with all 240 pixels of the column on its lines.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Supply | | 1.62 | 1.8 | 1.98 | V | |
| Temperature | | 0 | 27 | 70 | C | |
| Column supply current | tt, unchanged scene | | 19.0 | | uA | CI, supply bench |
| Darker threshold at pd, applied | tt, ss, ff, both levels | 102.2 | 104.6 | 112.1 | mV | CI, the model bench's threshold search |
| Brighter threshold at pd, applied | tt, ss, ff, both levels | 86.9 | 93.3 | 96.4 | mV | CI, as above |
| Threshold sigma, darker side | 30 mismatch samples, tt, no trim, deep and near | | 0.70 and 0.64 | | mV | CI, threshold bench |
| Threshold sigma, brighter side | 30 mismatch samples, tt, no trim, deep and near | | 0.72 and 0.71 | | mV | CI, threshold bench |
| 140 mV steps missed, 60 mV steps flagged | every corner, both directions, two levels | | 0 | | steps | CI, steps bench |
| Vcomp step to latch level | ss, 140 mV step, the three-clock precharge included | | | 0.502 | us | CI, steps bench |
| Events on a static scene | ff, two frames | | | 0 | events | CI, static bench |
| Events on a static scene, 8.17 ms frame, 240-row exposure | tt, ss, ff at 70 C, two frames | | 0 | 0 | events | CI, static bench |
| 140 mV steps missed, 60 mV steps flagged, 60-row exposure | ff | | | 0 | steps | CI, steps bench |
| 140 mV steps missed, 60 mV steps flagged, 16-row exposure | tt | | 0 | | steps | CI, steps bench |
| DDS gain error from 2, 60-row exposure, from the dark read | ff | | | -0.35 | % | CI, dds bench |
| DDS zero less vref, 60-row exposure | ff | | | -4.1 | mV | CI, dds bench |
| DDS gain error from 2 | differences 0 to 0.3 V, read from the pixel | -0.53 | -0.38 | -0.34 | % | CI, dds bench |
| DDS output at zero difference | read from the pixel | 0.396 | 0.397 | 0.397 | V | CI, dds bench |
| DDS output | | 0.4 | | 1.0 | V | vref + 2 (Vreset - Vaps) |
| DDS loop phase margin | worse of the two phases, pixel on col_aps | 81.4 | 81.9 | 82.1 | deg | CI, stability bench |
| Auto-zero loop phase margin | | 85.6 | 89.8 | 90.4 | deg | CI, stability bench |
| Precharge error at the end of its three clocks | from near ground and near vdd, after comparisons that read 1 and 0 | 0.10 | 0.46 | 0.46 | mV | CI, precharge bench (limit 1 mV) |
| col_cmp capacitance | 20 MHz, 240 pixels on the line | 1.51 | 1.56 | 1.60 | pF | CI, precharge bench (at least 1.4 pF) |

The thresholds are found at two reference levels of the photodiode, deep in the range (about 0.3 V below
the dark level) and near the dark level (about 0.05 V below it). They move with the level by 0.5 to
1.5 mV at tt and ss and by up to 3.2 mV at ff, where the darker threshold is 112.1 mV deep in the range
and 108.9 mV near the dark level.

| Threshold at pd | tt | ss | ff |
|---|---|---|---|
| Darker, deep and near | 104.6 and 103.4 mV | 102.7 and 102.2 mV | 112.1 and 108.9 mV |
| Brighter, deep and near | 93.3 and 92.1 mV | 96.4 and 94.9 mV | 89.6 and 86.9 mV |

The DDS gain is read from the active pixel through its follower, the sink and the 239 load pixels, with
the pixel read every row and its photocurrent set so that the differences at col_aps run from 0 to
0.3 V. At ff and 70 C the dark current alone takes the analog readout out of its range in a whole 2 ms
frame: a dark photodiode falls 447 mV, col_aps 378 mV, and dds_out reads 1.15 V, above the 1.0 V top of
the DDS output (`signoff sim signoff/column.toml dds_dark_frame --corner ff`, extracted layout,
2026-12-22). So at 70 C on a fast die every pixel's analog value saturates, while the change
detection, which compares a pixel with itself one frame later, keeps working.

The model figures are from the same CI run. The model bench reads its parameters from block runs of the extracted layout at each corner: AC runs at
10 kHz for the capacitances, operating points for the follower gain, a hold run for the charge that the
auto-zero leaves and the change of vc over a frame, and .noise for each noise term. Its noise is an
estimate, because the comparator is a clocked circuit and ngspice's devices are silent in transient.

| Model figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| Caps, as seen from vc | 105.6 | 120.9 | 91.6 | fF |
| Ccomp | 105.2 | 120.5 | 91.3 | fF |
| Total capacitance at vc | 226.8 | 257.5 | 198.7 | fF |
| Photodiode, in the comparison | 25.5 | 29.2 | 23.3 | fF |
| Photodiode to vcomp and to vc, from the extracted pixel | 0.085 and 0.215 | 0.085 and 0.215 | 0.085 and 0.215 | fF |
| Threshold step's share at vc by way of the photodiode, against Ccomp's | 0.62 | 0.54 | 0.67 | % |
| Follower gain, 100 mV above the reference level | 0.854 | 0.847 | 0.845 | V/V |
| vc step as az falls | -1.65 | -0.78 | -3.04 | mV |
| az's kick into the photodiode | 1.48 | 1.36 | 3.00 | mV |
| vc change over one frame, to the next precharge | -0.17 | -0.17 | -0.90 | mV |
| Dark photodiode fall over one frame | 5.2 | 0.28 | 447 | mV |
| Darker threshold deep in the range, model and column | 104.4 and 104.6 | 102.9 and 102.7 | 112.3 and 112.1 | mV |
| Brighter threshold deep in the range, model and column | 93.1 and 93.3 | 96.1 and 96.4 | 87.9 and 89.6 | mV |
| Darker threshold near the dark level, model and column | 103.7 and 103.4 | 102.1 and 102.2 | 111.3 and 108.9 | mV |
| Brighter threshold near the dark level, model and column | 91.8 and 92.1 | 94.7 and 94.9 | 86.4 and 86.9 | mV |
| Largest difference, model against column, worse level (limit 5) | 0.32 | 0.33 | 2.35 | mV |
| Frame-to-frame noise at vc, without shot noise, worse level (limit 600) | 352 | 328 | 383 | uV rms |

The thresholds move with the corner because the follower gain, the capacitances at vc and the charge
that the auto-zero switch leaves on vc move, while dVreject stays at 84 mV. The darker threshold lies
above the brighter one at every corner because the switch takes charge from vc as it opens. The model
takes the threshold step's second path into account, through the photodiode's own coupling to vcomp and
vc, and misses the level dependence at ff: near the dark level it puts the darker threshold 2.3 mV
above the column's.

Each noise term comes from .noise and is printed beside kT/C of the capacitance that it charges. At tt
(deep level) the noise splits into the photodiode's reset (206 uV at vc, from 366 uV at pd against
406 uV of kT/C on its 25.1 fF in reset), the follower (175 uV), the auto-zero with its loop (217 uV,
against 135 uV of kT/C alone) and the threshold levels (28 uV, against 26 uV of kT/C on the 5.91 pF
threshold line, which carries the Ccomp plates of all 240 pixels). The reset figure sits below kT/C because the kit's pFET model gives a channel at zero
drain bias about 0.86 of 4kT gds.

Sequencer figures, from its Icarus testbench and the stock OpenROAD flow at the slow and fast Liberty
corners with a 5% derate: 0 testbench failures, 0 outputs unknown after reset, 0 routing violations,
47.7 ns setup slack and 0.11 ns hold slack at 6 MHz (525 cells on sky130_fd_sc_hd, 4940 um2 in a
120 um die). The testbench checks the default timing against the old one line by line, exposures of 16
and 240 rows in 240-row frames, 981-row frames with exposures of 100 and 500 rows, changes of exposure
both ways in mid-frame and during a change's blanking, a frame-length change alone, out-of-range
settings and a reset in mid-frame. It keeps the hold latches of all 240 rows from the sequencer's own
pulses and checks that every compared frame's reads both had the set exposure.

## Curves

The curves come from `make curves`, which runs `signoff run curves/curves.toml` on the extracted layout
at the three corners and the five crossings of the ranges, and draws them with curves/plot.py (run of
2026-12-22 on the circuits and benches of commit a7f27cf, SIGNOFF PASS, 6.9 minutes beside the
crossing runs). doc/curves.csv holds the plotted numbers.

![DDS transfer](dds_transfer.png)

The DDS transfer at tt, ss and ff lies on the gain-of-2 line. This curve drives the DDS alone through
40 kOhm and 1 pF in 25 mV steps, so it shows the block's own linearity, while the gain row above reads
the DDS from the pixel. Its gain from the 0 V point is 1.9954 (tt), 1.9968 (ss) and 1.9941 (ff), and its offset at 0 V is
-1.4 to -2.1 mV.

![Applied thresholds](thresholds.png)

The applied thresholds deep in the range, found with real comparisons at the row timing on the column
with all 240 pixels, lie between 102.3 and 112.5 mV on the darker side and between 89.9 and 96.3 mV on
the brighter side over the corners and the crossings. This run's search starts from fixed guesses, so
its figures at the corners differ from the model bench's in the table above by up to 0.4 mV, within the
1 mV resolution of either search.

| Corner | Supply | Temperature | Darker | Brighter |
|---|---|---|---|---|
| tt | 1.8 V | 27 C | 104.4 mV | 93.7 mV |
| ss | 1.62 V | 0 C | 102.3 mV | 96.3 mV |
| ff | 1.98 V | 70 C | 112.5 mV | 89.9 mV |
| ss | 1.62 V | 70 C | 107.1 mV | 96.3 mV |
| ff | 1.62 V | 70 C | 109.6 mV | 95.5 mV |
| ff | 1.98 V | 0 C | 106.0 mV | 90.8 mV |
| ss, resistors and capacitors low | 1.62 V | 0 C | 103.0 mV | 95.6 mV |
| ff, resistors and capacitors high | 1.98 V | 70 C | 110.1 mV | 92.4 mV |

![Dark level and droop](dark_and_droop.png)

A dark photodiode falls by 4.8 mV in a 2 ms frame at 27 C and by 375 mV (tt) to 444 mV (ff) at 70 C,
doubling about every 7 C. The stored vc moves by less than 0.01 mV a frame up to 27 C and by 0.63 mV (tt)
to 0.72 mV (ff) at 70 C, against some 16 mV at vc between the band's edge and a 60 mV or a 140 mV step.
This hold run reads vc at the same point of two rows a frame apart, with its own tighter tolerances
(reltol 1e-6, gmin 1e-17), so it shows the leakage alone, where the model's hold run also holds the
coupling of d.

## Layout

The column circuit stacks column_bias, dds, event_latch, comparator_stage, comparator_load and
threshold_switch under the pixel tiles, all 15 um wide. In the pixel the two coupling capacitors are
cap_mim_m3_1 plates of 13.2 um by 3.63 um, stacked over the transistors and never over the photodiode,
with vc on both top plates and metal over the vc diffusion. A vss line runs between the photodiode and
the az row line. The vcomp column line runs beyond the vss line, away from the photodiode, so pd sees
0.085 fF of vcomp. The DDS capacitors are one line of 5 um units with a dummy at each end and C1 and C2
interleaved about a common centre. Every cell is DRC-clean in KLayout and Magic and matches its schematic
in netgen (the CI run named in the README).

| Cell | Size | Area |
|---|---|---|
| pixel | 15 um x 15 um | 225 um2 |
| slice (four pixels over the column circuit) | 15 um x 396 um | 5934 um2 |

![Pixel tile](pixel.png) ![Slice](slice.png)

## Changes from the original design

The original design is a 90 by 90 array of nMOS-only pixels, 25.2 um square, in a 0.5 um CMOS process
with two poly layers, at 3 V and 30 frames a second ("CMOS Camera With In-Pixel Temporal Change Detection and ADC",
Section II and Table I). The port to
SKY130 at 1.8 V changed five things.

**Headroom at 1.8 V.** An nMOS reset leaves the photodiode a threshold below its gate. At ss and 1.62 V
that would start the photodiode about 0.7 V lower, and after the follower's 0.9 V drop with body effect
nothing would be left for the 0.3 V DDS range above the sink's 0.25 V compliance. The reset is therefore
a pMOS to vdd and the select device a low-threshold nMOS. The pixel is no longer nMOS-only, and its tile
holds an n-well for the reset device.

**MIM capacitors over the pixel.** Caps and Ccomp stay at about 100 fF each, as in the original, but
they are MIM capacitors (cap_mim_m3_1) on metal 3 and 4, stacked over the pixel's transistors in the
15 um tile. They are long and narrow and of one shape, so that their ratio holds, and they never cover
the photodiode.

**Switch leakage when hot.** The original lost charge on its capacitors through the junctions of its
switches in bright light and moved Vcomp to make up for the leakage on the storage capacitor ("CMOS
Camera With In-Pixel Temporal Change Detection and ADC", Section III-C, and "Temporal Threshold Change
Detection Imager", ISSCC 2005). Over 0 to 70 C the junction and subthreshold leakage is far larger
here. The auto-zero switch is a T-switch whose midpoint is pulled to vdd while it is off, so the device
on vc sees a negative gate drive, and metal covers the vc diffusion against light. The droop of vc over
a frame is in the curves above. The benches set the simulator's gmin to 1e-15 S, because its default
would leak more than vc can afford.

**Comparator gain.** The original comparator has 50 dB of gain and drives the column line itself, which
the paper names as its main speed limit (Section IV, Limitations and Scalability). Here the in-pixel
device works in weak inversion into a cascoded pMOS load, col_cmp (1.6 pF with its 240 pixels) is
precharged to the auto-zero level from a replica for three clocks before each comparison, and a gain
stage in the column decides on a swing of some 30 mV, so a 140 mV step reaches the latch as the
precharge ends, 0.50 us after its vcomp step at ss.

**Shorter frame.** The frame is 2 ms, against 33 ms in the original. At 70 C the dark current moves a
dark photodiode by hundreds of millivolts in a frame (table above), so a frame much longer than 2 ms
would leave the follower's range. A row time of 8.33 us holds both comparisons, the auto-zero, the reset
and the DDS settling.

## Mode changes a user will meet

**Two blanked frames after reset.** The auto-zero comes before the photodiode reset in the row, so the
first frame after power-up stores a photodiode that was never reset. The sequencer keeps the latch
strobes low for the first two frames after its reset, and event reads 0 (no change) meanwhile, because a
latch reset leaves C+ C- = 1 0.

**One frame of darker events after a supply step.** The hard reset level follows vdd. After a step from
1.62 V to 1.98 V the first frame integrated from the new reset level reads about 350 mV darker on every
static pixel, so every pixel reports one darker event. A step down reports one brighter event. The next
frame is compared against a frame from the new level and reads correctly.

**Two blanked frames after a change of exposure.** A new exposure takes effect at the next frame start,
but the rows below it were released in the frame before, still on the old value. Every pixel then
compares unlike exposures in the frame where the change takes effect or in the next one, so the sequencer
blanks the strobes in both and pulses latch_rst_n for the first two clocks of the first, which clears an
event stored before the change. A change of frame length alone compares like exposures and blanks
nothing. The mode-change benches show this on the extracted layout at tt (`make modes`, four runs of
2026-12-22 on the column with all 240 pixels, 20.5 minutes on four cores): a lit pixel whose level lies
225 to 234 mV apart at 240 and 16 rows, the exposure changed each way right after a frame in which the
active pixel read an event, with the active row first and last in the frame. In every run the outputs
read no event and no strobe in either blanked frame, and the first compared frame reads the unchanged
pixel as no change.

**Dark current limits the exposure when hot.** At ff, 1.98 V and 70 C a dark photodiode falls by about
450 mV in a whole 2 ms frame, and over a whole 8.17 ms frame it falls below the follower's range, where
the pixel can no longer see. With an exposure set apart from the frame, the column works at 70 C with
an exposure of up to 189 rows at ff (the table in "Exposure and frame length"), and a frame of 8.17 ms
with a 240-row exposure holds a static scene with no event at tt, ss and ff (row static_long_exposed).

**Signal range at the low supply when hot.** At ff, 1.62 V and 70 C detection is shown for photodiode
levels from that corner's dark level down to 275 mV below it, where col_aps stays at 0.27 V or more,
just above the sink's compliance of 0.25 V.

## Not met

Every row of the column is met in the CI run named in the README, on the column with all 240 pixels
counted in every bench. The stretch row static_long_hot (no event on a static scene at 70 C
with an 8.17 ms frame) keeps its whole-frame exposure and has nothing to judge, because over that frame
every judged pixel falls below the follower's range at 70 C, so it stays printed as not measured. The
row static_long_exposed judges what it was meant to judge, vc held over the 8.17 ms frame, with a
240-row exposure, and is met.
