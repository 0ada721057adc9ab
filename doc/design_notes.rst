Design notes
============

Each note records a design failure met while building the estimator, with its cause and fix. The
runs named are ``signoff sim`` runs of the benches in this repository, at tt unless a corner is
named.

Output offset from the VCMY load
--------------------------------

The first joined circuit fed OUTN from VREFO, a separate tap of VCMY's ratio, while G1's quad
attenuator and the divider d both drew their current from VCMY. VCMY sat 14 mV below VREFO
(``estimator_op``), which is 3.6% of full scale at zero amplitude, and the d current moved it
further in proportion to y, which gave an 8% gain error (``law_vs``). The averager's negative
input now follows VCMY itself, so the output is y - VCMY exactly, and G1's quad takes its common
mode from VREFO, so that the attenuator's current stays off VCMY. The zero-amplitude output at
2 uA fell to 0.65 mV.

Converter input headroom
------------------------

A 2 um long pfet diode at the converter's IB pin sat at 0.31 V at ss_cold, below the 0.5 V that
the bias sink needs. Short pfets (L = 0.5 um) bring it to 0.61 V, because the pfet threshold rises
with length in this PDK. The Gilbert cell's IB diode is 1 um long for the same reason and sits at
0.54 V at ss_cold.

Converter error at ss_cold
--------------------------

With a simple load mirror the converter held PD 7.7 mV away from VREFT at ss_cold. A low-voltage
cascoded load mirror brings this under 0.35 mV at every corner.

Converter phase margin at ff_cold
---------------------------------

A 4 uA sink at the converter output gave 55.6 degrees at ff_cold and 2 uA, because the output
pfet's transconductance falls with Idc. An 8 uA sink gives 68.5 degrees there.

Chopped static offset rails y under mismatch
--------------------------------------------

Every static current that reaches the OTA's folding nodes before the demodulator (the quad
offsets of G1 and G2 times their common tail current, the load and folding-source mismatch, the
OTA's input offset) is demodulated into a 450 kHz square wave and integrated by the Miller
capacitor. At 2 uA the divider needs a large gm/Cc for its 70 kHz crossover, so an input-referred
static offset of 1 mV moves y by about 1.7 V peak to peak. In mismatch samples at tt the
zero-amplitude transient swings y from -1.05 V to +0.66 V about VCMY, clips, and averages to
-0.20 to -0.25 V (``offset_transient`` over four seeds), which is more than half of full scale.
Both CHOP-phase operating points rail, so the offset row has no figure. The ratio of ripple to
offset current does not depend on R_L, the Gilbert gain or the supply, so no sizing fixes it. A
ripple-reduction loop that nulls the static current ahead of the demodulator is needed, and row 5
stays open until it is built.

Chopper delay in the squarer
----------------------------

The squarer's averaged output is 1.4 to 1.9% below its DC square law at every corner, which
matches a modulator-to-demodulator delay of about 9 ns (4τ/T), against the 3 ns aimed at. G2's
chopper path is the same cell and loads, so the loss cancels in the ratio to first order, and the
law rows show 0.03 dB at tt.
