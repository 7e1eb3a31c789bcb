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
