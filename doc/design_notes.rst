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
capacitor. At 2 uA the divider needs a large gm/Cc for its 70 kHz crossover, so about 0.12 V peak
to peak of ripple appears at y for each nA of static current. In mismatch samples at tt the
zero-amplitude transient swung y from -1.05 V to +0.66 V about VCMY, clipped, and averaged to
-0.20 to -0.25 V (``offset_transient`` over four seeds). The ratio of ripple to offset current
does not depend on R_L, the Gilbert gain or the supply, so no sizing fixes it.

A ripple-reduction loop was added to the OTA. A 10 fF capacitor senses the slope of the triangle
on OUT, a chopper demodulates it onto two 10 pF pump capacitors held at nk by pseudo-resistors,
and a degenerated pair returns a correction current to the folding nodes ahead of the
demodulator. With a static 50 nA injected at LP (``divider_tran`` with ``ios``), which rails the
loop without it, y settles to within 0.1 mV of its offset-free value with 85 mV of ripple. The
loop settles in 100 to 150 us after a large offset, so the offset bench now averages a chopped
transient over 180 to 200 us in place of the two CHOP-phase operating points, which cannot show
the loop.

This is the first recorded attempt at row 5, and it does not meet it. Over the whole offset row
(30 samples at each corner) the samples whose y settles give mean plus 3 sigma of 160 to 189% of
full scale, and 3 to 15 samples a corner leave y outside 0.6 V about VCMY. In the failing samples
y carries a sawtooth that steps the same way at every CHOP edge. Halving every chopper switch did
not change it, and neither did a 17 uS correction pair with a 3.4 fF sense capacitor, which cuts
the charge that the sense node kicks back into OUT about seventeen-fold. Neither change was kept.

The divider core alone, with ideal numerator currents (``divider_tran`` over four samples at tt),
showed the same error: +0.51, +0.15 and -0.38 V at y with no numerator and the right 0.2 V of
numerator response on top, so the error is an offset inside divider_core and not a gain error.
Currents injected at internal nodes (``divider_probe``) showed that 100 nA of static current at
the folding node, the load mirror, G2's folding node or the OTA output is nulled by the loop,
while 1 nA of DC current after the demodulator moves y by 62 mV. The OTA's pfet cascodes
(4/0.5) match to about 4 mV, so the folding nodes' voltages alternate by that much at every edge
and the nodes' conductance turns it into a DC current after the demodulator.

The second attempt, which is kept, enlarged the cascodes to 16/2 and widened the loop's
correction range to 2.5 uA (2.5 uA tail, 100 kOhm degeneration, 15 pF pumps), because about one
sample in eight needed more than the first loop's 1.2 uA. Over the whole row the settled samples
now give mean plus 3 sigma of 88% of full scale at tt, 84% at ss_cold, 78% at ss_hot and 71% at
ff_cold, and 16 of the 120 samples still leave y outside its range. The larger cascodes took the
divider's margin at 100 uA and ff_cold from 77 to 62 degrees. The remaining offset, a median of
about 22% of full scale, is still to be traced. The loop also leaves about 11 mV at the output at
zero amplitude and 2 uA without mismatch (3% of full scale), which row 1 subtracts.

Chopper delay in the squarer
----------------------------

The squarer's averaged output is 1.4 to 1.9% below its DC square law at every corner, which
matches a modulator-to-demodulator delay of about 9 ns (4τ/T), against the 3 ns aimed at. G2's
chopper path is the same cell and loads, so the loss cancels in the ratio to first order, and the
law rows show 0.03 dB at tt.

Converter offset at PD
----------------------

The converter's input pair is degenerated by 300 kOhm, so the mismatch of its folding sinks is
referred to its input almost undivided. Over ten mismatch samples at tt and 2 uA, PD sits 35 mV
(sigma) from VREFT, from -74 mV to +58 mV (``tia_levels``). x is taken across Rf and stays within
0.4% (sigma) of its nominal 6 mV, so the output does not see it, but a low PD leaves the
photodiode with less reverse bias. The spread should come down when the converter is refined.

Divider loop measurement above 50 MHz
-------------------------------------

The divider's loop gain, opened by a series source between the OTA output and its load, rises
through unity again near 100 MHz with a phase that would mean no margin there. A current
injection across the same resistor gave the same rise. A single injection is accurate only while
the load impedance at the break is much higher than the OTA's output impedance, which no longer
holds at 100 MHz, so the rise is taken as a measurement error. The measurement takes the margin
at the first fall through unity and lists any later crossing in its log. A two-injection loop
measurement is needed to settle it.

Held operating point of the squarer bench
-----------------------------------------

The squarer bandwidth bench first held y, and then G2's quad input, with a bench source through a
small resistor. Either way the divider loop was open at DC, and with the ripple-reduction loop's
high-impedance pump nodes the operating point converged only through ngspice's transient
fallback. A 1 F capacitor on G2's quad input now opens the loop for the AC run alone, so the
operating point is the closed loop's own and converges directly.

Converter offset from its folding sinks
---------------------------------------

The 300 kOhm degeneration of the converter's input pair set its transconductance near 3 uS, so
the folding sinks' current mismatch reached the input almost undivided and PD sat 35 mV (sigma)
from VREFT. The pair is now undegenerated, 100/2 pfets at 4 uA each, with long folding sinks
(10/10 nfets) and a 30/3 load mirror, so that every device after the pair
reaches the input divided by its transconductance ratio to the pair. Over 30 mismatch samples at
each corner, ``tia_offset`` on the schematic gives at most 1.73 mV for mean plus three sigma of
the magnitudes \|PD - VREFT\| of the converter alone, with an ideal reference and bias (sigma
0.36 mV), at ss_cold.

Converter slew in the ambient ramp
----------------------------------

The first cut of the new input stage gave each folded branch 1 uA. In a converter-only
transient at ss_hot, with Idc ramped from 2 to 100 uA in 10 us, PD fell to 7 mV. Through the
whole ramp the load mirror carried no current and the output branch only 2.1 uA, so the
stage was slewing. A folded cascode can move its output with at most twice its branch current,
and the ramp needs about 2 uA for the 12.8 pF Miller capacitor at ss_hot, where Rf is largest.
Branches of 2.4 uA, 0.6 of the input current, keep the pair out of slewing. ``tia_ramp`` (whole
estimator, schematic) now gives a lowest PD of 48.7 mV at ss_hot and 57.5 mV at ss_cold. The
offset cost of the larger branch current is the load mirror's share, which the 30/3 devices keep
small.

Converter output stage out of saturation
----------------------------------------

At ss_hot the old output sink (8/2) sat in triode with VTIA at 0.12 V and 2 uA, and the 100/0.5
output pfet sat in triode with 0.14 V across it at 100 uA. The sink is now a 32/1 nfet with its
own 1 uA diode, and the output pfet is 400/0.5. ``tia_loop`` at ss_hot prints 41.5 mV of
vds - vdsat for the sink at 2 uA and 45.9 mV for the pfet at 100 uA (schematic).

Converter margin with the wider output pfet
-------------------------------------------

With the 400/0.5 output pfet, a 12.8 pF Miller capacitor and the old 8.4 kOhm nulling resistor,
the converter's margin at 2 uA was 48 degrees at ff_cold (double injection, converter bench,
schematic). A 22 kOhm nulling resistor puts the Miller zero near the crossover, and ``tia_loop``
now gives 74 degrees at ff_cold and 2 uA at worst. Margins above 90 degrees at 100 uA come from
the same zero, which leaves the loop close to a single pole at its crossover. With a 50 pF
photodiode the margin is 56.9 degrees at tt and 61.2 degrees at ss_hot.

Offset split at ss_hot
----------------------

The first build's row-5 error was traced at tt to the devices after the OTA's demodulator. The
knockout was repeated at ss_hot on the first twelve samples of the offset row (``offset`` with
``--samples 12``), in unversioned copies of the OTA where a mult of 1e12 on the named devices
removes their mismatch and leaves their operating point. The figures are the signed mean and sigma
of the output as a share of that build's 0.387 V full scale, from the schematic.

.. list-table::
   :header-rows: 1

   * - Mismatch removed
     - Mean
     - Sigma
     - Mean plus 3 sigma
   * - none
     - 6.1%
     - 24.0%
     - 78%
   * - XMC1 to XMC4 and XM3/XM4
     - 1.6%
     - 5.7%
     - 19%
   * - XMC1 to XMC4
     - 3.5%
     - 10.1%
     - 34%
   * - XM3/XM4
     - 4.4%
     - 28.6%
     - 90%

The split holds at ss_hot. The devices after the demodulator carry about nine tenths of the
variance, most of it through the folded cascodes, and the mirror's share shows only together with
theirs.

Third offset attempt: signal current and a correction at the loads
------------------------------------------------------------------

G2 delivered 2.3 nA at x(2 uA) and full scale, so a nanoampere after the demodulator was 16% of
full scale. The third attempt rescales G1 and G2 together. Each X side runs at 12.5 uA through a
29 kOhm degeneration, so x(100 uA) steers about 0.6 of it, and the folding sinks leave each quad
pair about 28 uA, so x(100 uA) moves a pair by 0.26 of its current at tt and 0.30 at ff_cold. The
quad devices grew to 140 um² each. a2 rose by 1.31 and d from 1/8 to 1/4, which puts full scale at
0.269 V. The Gilbert IB pins now take 2.5 uA, and the OTA takes its bias from a constant-gm
reference in the bias cell (U_T·ln 4 over 20 kOhm of res_high_po, 2.5 uA at tt). The supply
current at tt is 239 uA without the photocurrent (``power``, 430 uW).

Three failures were met on the way. A cascode under the OTA's folding sources left the pfet
cascodes XMC1/XMC2 cut off at ss_cold, where the pfet threshold is near 1.1 V on a 1.62 V supply,
so the folding sources are long devices instead. The static error at the larger loads is a few
hundred nanoamperes, mostly from the load sources' mismatch, and the ripple loop left several
percent of it, because every CHOP edge swaps the sense capacitors between the two pump nodes and so
leaks their difference like a resistor of 1/(2·f·C_s). The residue then scales as
2·f·Cc/(gm_c·gm1·R_L), and it grew with the fiftyfold larger Miller capacitor. y carried a 0.2 to
0.3 V triangle, and one sample in twelve at ss_hot stayed at the rail. The correction pair is now
undegenerated on a 5 uA tail and sinks its current from the loads, ahead of the OTA, so the folded
branch carries none of it and the pump nodes stay within tens of millivolts. Last, the constant-gm
reference was first netlisted with its 4x device's drain open, so the OTA ran on the start-up
device's leakage (1.2 to 3.3 uA over the corners) until ``bias_op`` showed it.

The divider loop keeps its margins with Cc of 2 pF and a nulling resistor of 18.6 kOhm, about 2.5
times 1/gm of the output device, whose zero leads the load and folding poles at the top crossover.

The offset row (``signoff sim signoff/snr_estimator.toml offset``, 30 samples at each corner,
schematic) now meets row 5 at every corner, and every sample's y settles within about 30 mV of VCMY.

.. list-table::
   :header-rows: 1

   * - Corner
     - Row figure (mean plus 3 sigma of the magnitude)
     - Signed mean
     - Signed sigma
   * - tt
     - 2.95%
     - 0.4%
     - 1.1%
   * - ss_cold
     - 3.43%
     - 0.6%
     - 1.1%
   * - ss_hot
     - 3.54%
     - 0.6%
     - 1.2%
   * - ff_cold
     - 4.89%
     - 0.3%
     - 1.8%

The figures use the full scale of 0.2685 V fitted before the last bias fix. The refit after it gave
0.2686 V, which moves them by 0.05% of themselves. With CHOP high for 49% and 51% of its period
(``offset_duty49`` and ``offset_duty51`` at tt, 30 samples) the row figure is 3.90% and 3.60%.

Two aims of this attempt are not reached. gm1·R_L is 2.9 to 3.8 over the corners
(``divider_budget``), not the 10 aimed at, because the 380 um load pfets' output resistance
shunts the 35 kOhm load resistors to 16 to 21 kOhm. d·y at full scale is 0.32 of the quad's
V_ov (taken as vgs - vth) at ff_cold, above the 0.28 aimed at, and lowering it would take I_FS at
ss_hot below 25 nA within the 250 uA of supply current. law_idc reads 1.72 dB at ff_cold and
100 uA.

Row-5 budget as measured
------------------------

The block bench ``divider_budget`` prints the levels that set row 5 at each corner (schematic).
I_FS is G2's current at x(2 uA) and full scale, scaled from the divider's balance at x = 6 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - I_FS
     - gm1·R_L
     - y per nA after the demodulator
     - y per quad offset
     - Folded cascodes with 1 uA at a load
     - Pump common mode
   * - tt
     - 35.8 nA
     - 3.2
     - 1.27 mV (0.48%)
     - 4.0
     - 2.45 uA
     - 0.91 V
   * - ss_cold
     - 35.6 nA
     - 2.9
     - 1.43 mV (0.60%)
     - 4.0
     - 1.94 uA
     - 0.82 V
   * - ss_hot
     - 25.2 nA
     - 3.2
     - 1.83 mV (0.81%)
     - 4.0
     - 2.43 uA
     - 0.94 V
   * - ff_cold
     - 45.7 nA
     - 3.8
     - 0.83 mV (0.27%)
     - 4.0
     - 3.38 uA
     - 0.99 V

The shares below were measured at ss_hot on the first twelve samples of the row, by the same
knockout as in the split above, and are set beside the plan's budget. Sigmas add as squares, so a
share is the square root of the variance that the knockout removed, times three.

.. list-table::
   :header-rows: 1

   * - Term
     - Plan, 3 sigma
     - Measured, 3 sigma
   * - G2 quad offset (quads XQA1 to XQB2)
     - 2%
     - 2.1%
   * - after the demodulator (XMC1 to XMC4, XM3/XM4)
     - 2%
     - 2.5%
   * - ripple-loop residue (load sources and resistors)
     - 1%
     - below the resolution of twelve samples
   * - other devices
     - 
     - 2.2%
   * - systematic mean
     - 
     - 0.6%

Divider loop by double injection
--------------------------------

The single series injection of the first build showed a second unity crossing near 100 MHz. The
first build's cells were measured again with both injections on the same frequency grid
(``divider_loop`` at tt and ff_cold, 2 and 100 uA). The single injection rose through unity again
at 89 to 112 MHz in every case, and the double injection showed no later crossing in any. The
crossing was the single injection's error, because the driver's output impedance at the break is no
longer small against its load there. The double injection also reads 6 degrees less margin at
ff_cold and 100 uA, 55.3 degrees against the single injection's 61.8. On the present cells
``divider_loop`` and ``core_loop`` show no later crossing at any corner, and their worst margin is
68.3 and 68.7 degrees at ff_cold and 100 uA. The chopped step (``divider_step``, numerator stepped
to half of full scale) overshoots by at most 0.9% at every corner and settles within 4 to 11 us at
2 uA and 0.2 to 0.5 us at 100 uA.

Chopper delay
-------------

From CHOP at half the supply to the zero crossing of the chopped x, G1's chopper takes 0.80 to
1.19 ns and G2's 0.20 to 0.53 ns over the corners (``chopper_delay``), because G1's X port is
driven from the 32 kOhm attenuator and G2's from the low-pass capacitor. The whole path from
modulator to demodulator is longer. The squarer's chopped average is 1.33% below its static law at
tt and 1.64% at ss_hot (``squarer_tran``), which is 7.4 and 9.1 ns by 4τ/T. Most of it is the quad
source node, 1.7 pF of quad gates over 1/(2·gm) of the quad, and it is the same in G1 and G2. The
3 ns aimed at is therefore not reached.

Ripple-loop pump common mode
----------------------------

The pump nodes still sit where the pseudo-resistors' leakage puts them, 0.82 V at ss_cold against
1.01 V at nk, and the correction tail there has 0.15 V across it. It stays in saturation at every
corner, but the common mode is not yet defined by a circuit.

Wiring load of the first divider core layout
--------------------------------------------

The first drawn divider core ran the tracks of every net to its own spine beyond the right edge
of the rows. Each net carried about 100 fF of wiring, 4.2 pF in all, and ``divider_ac`` on the
extracted core fell from 153 kHz (schematic) to 53 kHz at tt. Dropping the parasitic capacitors
of one net at a time from a scratch copy of the extracted netlist showed that the OTA's Miller
node between RZ and CC (32 fF, against the 18 fF of CC), Y, the second-stage input o2 and the
output yo took most of it. Each spine now stands near the middle of its pins, the track pitch is
0.8 um and the spine pitch 1.6 um, the OTA's output stage stands above the nulling and output
resistors, and the small capacitors stand beside those resistors with their plates leaving above
and below. That took the Miller node to 6 fF and ``divider_ac`` on the extracted core to 111 kHz
at tt and 77 kHz at ss_hot, against 153 and 104 kHz on the schematic. Since the core was resized
with a Miller capacitor of 2 pF, the wiring matters much less: ``divider_ac`` gives 88 kHz at tt
and 61 kHz at ss_hot on the extracted core, against 94 and 67 kHz on the schematic.

Latch-up taps in the divider core
---------------------------------

With the guard ring as its only tap, the drawn core failed Magic's latch-up rules (LU.2 and LU.3,
a tap within 15 um of every diffusion) at 95 n-diffusions and 62 p-diffusions. Each row now takes
a tap wherever a device would reach 14 um past the last one: p-taps to VSS outside the wells and
n-taps to each well's own net inside them. The substrate is still tied to VSS alone.

Vias on small MIM top plates
----------------------------

A via4 placed on the top plate of the 2.3 um sense capacitors left a ring of MIM contact narrower
than 0.32 um around it, which Magic reports as via3.1 + 2 * via3.4. The small capacitors' top
plates now leave on metal4 alone, and via4 is used only on the 25 um pump units.

Load-node wiring in the extracted divider loop
----------------------------------------------

On the extracted core, ``core_loop`` at ff_cold and 100 uA gives 57.9 degrees against 68.7 on
the schematic, more than the few degrees that the loop's phase budget keeps for extraction. With
all parasitic capacitors dropped from a scratch copy of the extracted netlist the margin returns
to 69.7 degrees, and with those of LP and LN alone dropped to 65.9. Each load node carries about
130 fF, mostly between the 19 um drain strips of the 38-finger load pfets and their neighbouring
VDD source strips and IBG gate contacts, and 21 fF between LP and LN. The row still holds with
8 degrees in hand, and the phase budget should count this load-node wiring from now on.

Offset of the extracted core from CHOP coupling into the pump nodes
-------------------------------------------------------------------

With the drawn divider core in the whole circuit, the offset row read 28 to 128% of full scale
over the corners (``signoff run``, extracted core), against 2.95 to 4.89% on the schematic. Its
zero-mismatch output at tt was +175 mV. The offset deck was run again at tt without mismatch on
copies of the extracted netlist with groups of parasitic capacitors taken out. Without any of them
the output was -0.2 mV, without those on the clock nets (CHOP and every chopper's ch and chb)
-0.7 mV, and without those on the ripple loop's pump nodes ip and in -1.3 mV. Taking out the
capacitors on the loads, the folding nodes, G2's nodes or the sense nodes changed nothing.

The pump nodes had about 1.9 fF more coupling to one CHOP phase than the other, mostly from metal3
spines of ip and in that ran over the chopper rows. Each CHOP edge then steps the pump difference,
and the undegenerated correction pair turns that square wave into a current at the loads in phase
with CHOP, which the OTA's demodulator turns into a DC error. At 2 uA this is about 100 mV at the
output for each femtofarad of unequal coupling.

The layout now keeps a spare track on each side of every pump track, keeps other spines 4 um
from the pump spines, and stands the pump spines clear of the chopper rows. The zero-mismatch
output at tt fell to -70 mV with the first two measures and to +16 mV (6.1% of full scale) with the
third. The remaining unequal coupling is about 0.2 fF, from in to the ripple demodulator's ch line.
The sensitivity itself is the fault. A low-pass well below 450 kHz between the pump capacitors and
the correction pair's gates, or pump wiring that sees both CHOP phases equally to a few
attofarads, is the next step, and row 5 stays open on the extracted core until then.

Two benches follow this fault. The block bench ``clock_coupling`` runs the whole estimator at
vs = 0 and Idc = 2 uA without mismatch, adds 1 fF from the ripple demodulator's ch or chb line to
ip or in, one pair at a time, and prints the change of the output against a run without any added
capacitor. The output is averaged over the last 20 us of 200 us in 50 ns steps, as in the offset
deck. The plan asks for less than 10 mV per fF from each clock phase into each pump node at tt and
ss_hot. The present schematic gives the figures below (``make sweep-clock-coupling``, schematic).

.. list-table::
   :header-rows: 1

   * - Added 1 fF
     - tt (mV)
     - ss_hot (mV)
   * - ch to ip
     - -98.4
     - -86.5
   * - ch to in
     - +98.9
     - +85.8
   * - chb to ip
     - +98.8
     - +85.8
   * - chb to in
     - -98.4
     - -86.5

The bench ``pump_coupling`` of ``signoff/divider_core.toml`` reads the extracted core's capacitors
between each clock net (CHOP and every chopper's ch and chb) and each pump net, and each clock
net's imbalance C(clock, ip) - C(clock, in). The pump nets are given to ``scripts/coupling.tcl``
in pairs, so that the filtered nodes of a low-pass can be added beside ip and in. Only the
extracted wiring capacitors are counted, because the switches' own overlap capacitance lies in the
device models and each pump node has one nfet and one pfet gated by each phase. No row uses the
bench, so ``signoff run`` skips it and ``make pump-coupling`` runs it. On the first layout it gave
the figures below (extracted core). Every other clock net coupled to neither pump node.

.. list-table::
   :header-rows: 1

   * - Clock net
     - To ip (aF)
     - To in (aF)
     - Imbalance (aF)
   * - xota_xchr_ch
     - 144.4
     - 348.6
     - -204.2
   * - xota_xchr_chb
     - 185.4
     - 146.6
     - +38.8

The four sensitivities are nearly equal in size, so the output follows the difference between
the two phases' imbalances, 243 aF here. Weighted by the tt figures, these capacitors give about
+24 mV at the output, which has the sign and size of the +16 mV that the extracted core read.

Redraw of the divider core for the filtered ripple loop
-------------------------------------------------------

The schematic of f606a09 replaced the 380/1 loads on IBG with 76/2 loads on their own bias net lg,
put a low-pass of eight 57 um res_high_po a side and 43x43 um MIM capacitors between the pump nodes
and the correction pair, and moved the pump capacitors' bottom plates from VSS to nk. The layout
script was redrawn to match.

- Loads. Each load is drawn as eight 9.5 um fingers in two halves of ABBA, the second half
  mirrored, so that LP and LN each have five drain strips. The reference XMLB stands between the
  halves, XPLM beside G2's sink bias, and XNLD, XNLS and G2's sinks close the same row, which
  leaves the quad rows to the quad and its dummies.
- Filter. The two chains of eight stand side by side, mirrored, in a row of their own above the
  chopper rows, with their ends at the top. The pseudo-resistors and the correction pair stand in
  the row above, so the filtered nodes join the chain ends and the pair's gates across that one row.
- Capacitors. One array of two columns of eight 21.5 um units right of the lower rows holds the
  pump units in its lower four rows and the filter units in its upper four, the positive side on
  the left. Each unit goes straight to its spine on metal5. The metal3 sheet is tied to nk at the
  array's top, so nk's spine does not reach down to the chopper rows.
- Clock symmetry. Each chopper's switches stand between two taps, with every nfet under its pfet.
  In each channel the pump tracks lie next to the row that holds their pins, behind a VSS, VDD or
  nk track. Only the pump nets and the ripple demodulator's own clocks have spines within 6 um of
  its switches, and no clock spine stands over them, within 4 um to their left, or between them
  and the array. The pump spines stand 8 um right of the chopper rows.

Trial extractions showed that spines near the demodulator's switches set the imbalance. A ch spine
that the placement had left over the last switch added about 100 aF to ip alone, and another
chopper's chb spine 4 um left of the first switch 8 aF to in. The order of the pump tracks and of
the two pump spines each moved the imbalance by about 10 aF, and the tap and stand-off between the
inverters and the switches by much less.

The figures below come from ``signoff run signoff/divider_core.toml -j 3`` on 1e25ead (extracted
core), which ends SIGNOFF PASS with DRC and LVS clean and the planted quad fault failing LVS, and
from ``signoff sim`` with ``--schematic`` for the schematic column. The block measures 54,258 um²,
against 44,492 um² for the first layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - core_pm at 2 uA (deg)
     - core_pm at 100 uA (deg)
     - core_pm at 100 uA, schematic (deg)
     - core_bw (kHz)
     - core_bw, schematic (kHz)
   * - tt
     - 107.2
     - 74.1
     - 81.5
     - 83.5
     - 84.8
   * - ss_cold
     - 107.0
     - 79.1
     - 81.7
     - 63.5
     - 69.7
   * - ss_hot
     - 114.9
     - 86.2
     - 91.3
     - 56.4
     - 56.3
   * - ff_cold
     - 104.6
     - 63.1
     - 74.6
     - 149.1
     - 148.7

The new loads took the schematic's bandwidth at ss_hot from 67 to 56 kHz. The layout costs at most
6 kHz more, at ss_cold. LP carries 71.0 fF and LN 80.3 fF of extracted capacitance (every capacitor
touching the net), against about 130 fF each on the first layout, with 16.1 fF between them. Most
of LN's surplus is to VSS (26.8 against 18.3 fF). The outer drain strips of the quad and of the
correction pair are LN's and stand beside the dummies and taps. With the capacitors of LP and LN
dropped from a scratch copy of the extracted netlist, core_pm at ff_cold and 100 uA rises from 63.1
to 67.9 degrees, so the load nodes still take about 5 of the 11.5 degrees that the layout costs
there.

``signoff sim signoff/divider_core.toml pump_coupling --corner tt`` on the same netlist gives the
figures below, now with the filtered nodes as a second pump pair. Every other clock net, and every
clock net into ipf and inf, reads zero.

.. list-table::
   :header-rows: 1

   * - Clock net
     - To ip (aF)
     - To in (aF)
     - Imbalance (aF)
   * - xota_xchr_ch
     - 70.2
     - 75.1
     - -4.9
   * - xota_xchr_chb
     - 67.6
     - 68.5
     - -0.9

The imbalance fell from 204 to 4.9 aF. The whole circuit was not run with this extracted core, so
row 5 on the drawn core stays open.

Output noise at 10 uA and 100 mV
--------------------------------

The ``noise`` bench estimates the output noise from .noise with CHOP held high and then low,
since ngspice has no periodic noise analysis. Integrated from 10 Hz to 10 MHz and taken as a
share of each phase's own output, the worse phase gives 210% at tt and 190 to 338% over the
corners (``make noise``, schematic), against the 20% aimed at. Without the flicker noise of any
device it still gives 69% at tt and 62 to 109% over the corners, the most at ss_hot, so the miss
does not depend on how chopping treats flicker noise.

The first version of the bench read 182% at tt (59% white), because with CHOP held the ripple
loop's correction pair fed y back onto the loads below about 50 kHz and took part of the noise
out of the band. A running chopper does not do that, so the bench now holds the pump nodes for
the small signal, as squarer_ac does (design review, DR28).

In that first run at tt the white part came mostly from the channel noise of the divider's load
pfets XMLP and XMLN (0.55 mV rms each at the output), the eight quad devices of G1 and G2
(0.32 mV each) and the ripple loop's correction pair (0.26 mV each), against a held signal of
2.14 mV. Their current noise lands at LP and LN beside a signal current of about 1 nA (design
review, DR10), while each load carries 56 uA. The flicker part comes from the same devices. They
sit between the X-port modulators and the OTA's demodulator, so a running chopper moves their
flicker noise to odd multiples of 450 kHz, where the averager removes it, and the held figure
overstates it. The white part scales as the root of the standing currents over the signal current,
so growing the Gilbert tails within row 6 cannot take it to 20%; a longer averager or a larger
signal current per standing current would. No fix is made yet. The cells are unchanged, and the
item stands in ``signoff/pending``.

The bench also prints the white output noise of each device class in each held phase, in mV
(``white_CLASS_mv_PHASE``) and as a share of that phase's output (``white_CLASS_pct_PHASE``). The
classes are found by instance name, and the first that matches takes the device:

.. list-table::
   :header-rows: 1

   * - Class
     - Instances
   * - ``loads``
     - XMLP and XMLN in divider_core
   * - ``quads``
     - XQA1, XQA2, XQB1 and XQB2 in G1 and in G2
   * - ``correction``
     - XMR1 and XMR2 in miller_ota
   * - ``input_pair``
     - XM1 and XM2 in miller_ota
   * - ``resistors``
     - every resistor, the bench's source resistors of CHOP and of the tone included
   * - ``other``
     - every other device

The figures come from the noise2 plot that .noise leaves when it is given a points-per-summary
argument. ngspice names a kit MOS device's integrated noise after its flattened instance, as in
``onoise_total.m.xdut.xdivider.xmlp.msky130_fd_pr__pfet_01v8``, and each of its generators by one
more ``.id``, ``.1overf`` and so on. Resistors and other non-BSIM devices take an underscore
instead, as in ``onoise_total_r.xdut.xaverager.xrp1.rbody`` and its ``_thermal`` and ``_1overf``,
and the PDK's res_high_po contributes two of them (``rbody`` and ``rhead``). The bench fails when a
class finds no device, or when the classes' powers differ from the phase's total or white noise by
more than 0.01% of its total power.

At tt (``signoff sim signoff/snr_estimator.toml noise --corner tt``, schematic) the class figures of
the two held phases agree within 0.01 mV, and the phases differ only in their signal, 2.14 mV with
CHOP high and 2.40 mV with CHOP low.

.. list-table::
   :header-rows: 1

   * - Class
     - Devices
     - White noise
     - Share of the output, CHOP high and low
     - Share of the white power
     - With flicker noise
   * - ``loads``
     - 2
     - 0.901 mV
     - 42.1% and 37.5%
     - 37.8%
     - 2.86 mV
   * - ``quads``
     - 8
     - 1.041 mV
     - 48.6% and 43.3%
     - 50.4%
     - 2.44 mV
   * - ``correction``
     - 2
     - 0.428 mV
     - 20.0% and 17.8%
     - 8.5%
     - 2.19 mV
   * - ``input_pair``
     - 2
     - 0.122 mV
     - 5.7% and 5.1%
     - 0.7%
     - 1.07 mV
   * - ``resistors``
     - 181
     - 0.215 mV
     - 10.1% and 9.0%
     - 2.2%
     - 0.215 mV
   * - ``other``
     - 138
     - 0.098 mV
     - 4.6% and 4.1%
     - 0.4%
     - 0.25 mV

The load sources and the quads each exceed the 20% aimed at on their own and carry 88% of the
white power between them. The correction pair sits near 20%, and the input pair and the resistors
stay well under it.

The held operating points converge by gmin stepping. A scratch transient from each one into the
other held phase ended, after 200 us, within 2.4% (CHOP high) and 0.1% (CHOP low) of that phase's
own operating point, so they are states the circuit holds.

Floor of the output noise at 10 us
----------------------------------

The white output noise is the current noise of the devices that stand at the load nodes LP and LN,
against the signal current there. At Idc = 10 uA and vs = 100 mV the held signal is 2.15 mV at the
output for a signal current of about 1 nA between the load nodes (design review, DR10), and each
load node carries about 56 uA of quad current, which its load source supplies. A device carrying a
current I at an overdrive V_ov in strong inversion gives a drain current noise of
4kT·gamma·g_m = 2qI·(4·gamma·U_T/V_ov), a third of the shot noise 2qI at V_ov = 0.2 V and gamma = 2/3,
and one in weak inversion gives the full 2qI. The averager's single pole at tau = 10 us passes a
noise bandwidth of 1/(4·tau) = 25 kHz.

* The quads must carry the standing current that the signal current is a small share of. Their
  56 uA at each node, at the third of shot noise, give sqrt(2 · 0.35 · 2q · 56 uA · 25 kHz) = 0.56
  nA between the nodes, about half of the 1 nA of signal. The noise bench's quad class reads
  1.03 mV of 2.15 mV at tt (48%), in line with it.
* The load sources that supply the same current add as much again at the same overdrive, or less
  only at a larger overdrive, which the headroom at 1.62 V does not leave: 0.82 mV (38%) at tt.
* Together, 61% at 10 us is the floor of this arrangement with ideal resistors and correction pair,
  however the loads are sized, since both terms scale with the standing current over the signal
  current squared, and raising the Gilbert tails raises both alike.

The share falls with the root of the averaging time: the 40 us setting of the modes halves it to
about 31%. Reaching 20% at 10 us needs about three times the signal current at the same standing current
(61/20), which the quads' range at full scale limits (design review, DR1 and DR23), the same signal
at a ninth of the standing current, or an averaging time near 93 us. The figure stays in ``signoff/pending`` as noise_share with this floor.

Noise analysis with KLU, and the poly resistors' noise
------------------------------------------------------

ngspice here is built with KLU and stops a .noise run under ``option KLU`` with "Noise simulation
is not (yet) supported". The noise bench selects the Sparse solver with ``.options sparse``, so
that it does not depend on the build's default. In a scratch run with Sparse, an RC of 1 MOhm and
10 pF gave 20.33 uV rms over 1 Hz to 100 MHz against 20.36 uV from kT/C.

A scratch deck checked once that res_high_po makes thermal noise in .noise. One segment of the
averager, w = 0.35 um and l = 229 um, measured 228.8 kOhm at its operating point at tt, and its
open-circuit noise density was 61.58 nV/sqrt(Hz) from 1 to 100 kHz, equal to sqrt(4kTR) at 27 C
to within 1 ppm, with a flicker part of zero. In a scratch run of the whole circuit at tt, each
of the averager's eight segments gave 9.7 uV rms at the output, which is the kT/C of the 11 pF
on its side split four ways.

Row 4 read from a reference below the squarer's passband
--------------------------------------------------------

Normalised to its gain at 10 kHz, the squarer's response in ``squarer_ac`` rises by 9.7 to
15.7 dB to a plateau between 0.5 and 0.9 MHz before it rolls off (``signoff sim`` at the four
corners, schematic, and the squarer response plot). ``bw_mhz`` is taken 3 dB below the 10 kHz
gain, so it lands where the gain is already 12.7 to 18.7 dB below the plateau. The same response
files give 9.4 MHz at tt, 8.5 MHz at ss_cold, 8.1 MHz at ss_hot and 11.0 MHz at ff_cold when the
3 dB point is taken from the plateau, against the 34.2, 27.0, 26.6 and 52.3 MHz that ``bw_mhz``
reports. In the ``signoff run`` with divider_core's layout key the plateau figure is 6.9 MHz at
ss_hot.

The rise is the ripple loop, not the squarer. With CHOP held, its sense capacitor, pump capacitors
and correction pair form a path from y back onto the loads, and the OTA's gain closes it below
about 50 kHz, so the bench suppressed the node that it measures. squarer_ac now holds the pump
nodes with 1 F, as it holds G2's quad input, and its gain is flat from 10 kHz to 1 MHz within
0.7%. Row 4 then reads 8.04 MHz at ss_hot and 9.33 MHz at tt (``signoff sim``, schematic), met with
almost no margin. The noise bench holds the same nodes (design review, DR28).

Transient step of the model records
-----------------------------------

The first deck on the model read a 500 mV tone at 2 uA as 0.2616 V with transient steps of up to
50 ns, against the 0.2658 V that the input loading, the squarer's pole and the card's k predict
(estimated parameters, 27 C). The reading moved with the step limit, to 0.2648 V at 10 ns,
0.2656 V at 5 ns and 0.2658 V at 2 ns and at 1 ns. The squarer's 25 MHz input pole is not the
cause, because a scratch copy with that pole moved to 10 GHz still read 1.5% low at 50 ns. The
records now limit the step to 5 ns. In the ambient ramp record, a run at 2.5 ns moved the output
by at most 0.023 dB. model_law runs the model through the row-1 decks themselves, whose 10 ns
step leaves about 0.03 dB of this error in row 7.

Servo of the OTA's open-loop gain bench
---------------------------------------

``ota_ac`` read an open-loop gain of -220 dB with CHOP high and -195 dB with CHOP low at tt. Its
servo reached INN through 1 GOhm, which carries almost no DC current, while the ripple loop's
correction pair sinks its 5 uA tail from the OTA's inputs. INN fell to 0.21 V, the input pair's
tail went into triode and OUT sat at 1.78 V. The servo now reaches INN through an inductor, which
carries that current at DC and leaves INN held by its 1 F above a few microhertz. The dominant pole
is near 5 Hz, so the gain is now read at 0.1 Hz in place of 10 Hz, where it lies 6 dB low. At tt
(``signoff sim benches/blocks/blocks.toml ota_ac``, schematic) the bench gives 127.2 dB in both
phases, 12.6 MHz of gain-bandwidth from the gain at 100 kHz, and 4.1 and 4.7 degrees of lag beyond
90 degrees at 7 MHz.

Pump nodes in the divider's DC transfer
---------------------------------------

``divider_dc`` read nonlinearities of 25.8% (CHOP high) and 21.6% (CHOP low) at x = 6 mV and 0.56%
at 300 mV at tt. In a DC solution the ripple loop's pump nodes see only their pseudo-resistors, so
their difference is left to the solver's current tolerance, and the undegenerated correction pair
turns a fraction of a millivolt of it into nanoamperes at the loads. At x = 6 mV one nanoampere
moves y by 7.5 mV. The sweep point at zero numerator had 0.64 mV between the pump nodes and put y
69 mV below VCMY, between neighbours at -21 and +21 mV. The chord through that point also set the
slopes ``y6_high_v_per_na`` and ``y6_low_v_per_na`` 55% and 46% high. The bench now ties the pump
nodes together through 1 MOhm, which holds the ripple loop at rest in the DC solution, and gives the
error as a share of the 0.269 V full scale in place of 0.4 V. At tt (``signoff sim
benches/blocks/blocks.toml divider_dc``, schematic) both phases give 7.51 mV/nA and 0.71% at
x = 6 mV and 0.156 mV/nA and 0.83% at 300 mV, and the ratio of the slopes is 48.2 against the 50 of
the denominators.

Low-pass ahead of the ripple loop's correction pair
---------------------------------------------------

The correction pair now takes the pump difference through a low-pass of 0.5 MOhm (eight 57 um
res_high_po segments a side) and 3.7 pF, a pole near 86 kHz against the 450 kHz CHOP. A clock
step on a pump capacitor then reaches the pair as a small triangle out of step with CHOP, which
the demodulator averages out, in place of a square wave that it rectifies. The ``clock_coupling``
block bench (schematic, no mismatch) gives at most 5.5 mV at the output per fF from either
demodulator phase into either pump node at tt and 3.0 mV per fF at ss_hot, against 98.9 and
86.5 mV before. The pump and filter capacitors stand on nk (below), and their wiring is drawn
mirrored, so that the extracted imbalance of each clock phase into ip and in is 4.9 aF at most
(``pump_coupling``, extracted core).

Pump common mode at power-up, and the pump hold
-----------------------------------------------

The start-up failures with mismatch were traced on the startup bench with the offset row's seeds
at tt (schematic). With the pump capacitors on VSS, the pump nodes start at 0 V when the supply
ramps, and the pseudo-resistors need milliseconds to lift them toward nk. The correction pair stays
cut off meanwhile, so the static error at the loads is not corrected, y carries a 0.27 V triangle,
and the pump drifts away from its working point (sample 3 reached -54 mV after 400 us, against
-0.2 mV when started from its operating point). This is the second stable state of the design
review (DR31). The same run with the pump and filter capacitors on nk starts with the pump nodes
at nk and settles to the operating-point result.

The operating point of the pump nodes was ill-defined as well. Their only DC path is the
pseudo-resistors, whose currents lie near ngspice's absolute tolerance, so the operating point
that a run starts from depended on the convergence path. The OTA now holds the pump nodes at nk
while its output stage saturates: two current comparators on the second stage's gate o2 trip
about 0.1 V below and above its working level at every corner (a standalone sweep over tt,
ss at 0 and 85 C and ff at 0 and 85 C gave 114 to 162 mV and 77 to 116 mV), and a NAND whose
pull-up is starved to about 30 nA into 0.5 pF asserts the hold only after about 10 us out of
range, while its release is fast. At the operating point y sits at a rail, so the hold ties the
pump nodes to nk and the operating point is defined. In the ramped start-up the hold asserts
while y is railed in the dark and releases when light brings y back. A first version of the
comparators used a 0.42 um replica for the upper threshold, whose higher threshold voltage put
the trip point at the working level of o2, and one sample in thirty at tt cycled in and out of the
hold with a 0.36 V triangle on y. The replica is now one finger of the output device itself.

The design review also asks for the pump difference to be clamped to what three sigma of the
load mismatch needs. Over 30 samples at ss_hot and ff_cold the correction current reaches
0.94 uA (sigma 0.28 and 0.34 uA), against a correction tail of 5 to 9 uA. A first attempt cut the
correction tail to about 2 uA, which took row 5 at ss_hot from 5.2% to 10.2% of full scale
(``offset``, schematic), because the smaller tail also lowers the ripple loop's gain. The tail is
kept, so the correction range stays at about five times the three-sigma need, and the clamp
stands in ``signoff/pending``. The hold keeps the pump from winding up while y is out of range,
which was the case that the clamp was meant to bound.

Both start-up benches compared windows in which y had not yet settled. y starts at a rail in the
operating point and takes up to 150 us to settle from it at ss_hot, so the ramped run is now
averaged from 280 to 300 us and the operating-point run from 180 to 200 us. The startup bench
then gives at most 0.011 dB over the corners on the schematic, and the start-up row over 30
mismatch samples (``startup_samples``, 50 ns steps) at most 0.17 dB at tt and 0.09 dB on the ten
samples run at each other corner.

Strong-inversion loads
----------------------

The divider's load sources are pfets of 76/2 um in eight 9.5 um fingers, biased from their own
diode (3/2 um) that takes 2.5 uA from G2's bias mirror through an nfet mirror. They run at an
overdrive near 0.16 V with 0.42 V across them at tt (about 44 uA each), which leaves them
saturated at 1.62 V. Their drain area is a fifth of the 380/1 devices', and the extracted load
nodes carry 71 and 80 fF against about 130 fF before. Row 4 rose from 9.3 to 13.6 MHz at tt on the
schematic.

The white noise class figures of the noise bench moved with the redesign (``signoff sim`` noise at
tt, schematic): the loads give 0.82 mV and the quads 1.03 mV, and the resistors 1.48 mV, most of it
the 0.5 MOhm low-pass resistors in front of the correction pair. With CHOP held, their noise
reaches the loads straight through the correction pair. With CHOP running it enters ahead of the
demodulator, which moves it to 450 kHz, where the low-pass has already taken it down, so the held
estimate overstates this class more than the others.

Supply current per block
------------------------

The power bench prints each block's current against the specification's budget. The divider core
is over its 50 uA because G1's and G2's quad currents (about 56 uA at each load) flow from VDD
through the divider's loads, so G1's standing current counts in divider_core, and because the
tails were raised to give the signal current I_FS of at least 25 nA at ss_hot that row 5 needs.
The squarer and the bias stay under their budgets. With the OTA's output stage doubled for row 3
("Row 3 with the ripple loop held") the supply current at tt, Idc = 10 uA and vs = 500 mV is
253.3 uA without the photocurrent, against about 170 uA: bias 20.6, ambient_tia 35.0, squarer
24.3 and divider_core 173.3 uA (``signoff sim signoff/snr_estimator.toml power --corner tt``,
schematic). The item stands in ``signoff/pending`` (supply_budget).

Whole circuit on the redrawn core
---------------------------------

A ``signoff run`` of the estimator with divider_core's layout key, stopped before its last benches,
read row 5 at 30.6% of full scale at tt, 22.8% at ss_cold, 36.4% at ss_hot and 34.4% at ff_cold
(signed mean 8 to 13%, sigma 5 to 8%), and law_idc at 2.53 dB at ff_cold. The clock imbalance into
the pump nodes was 4.9 aF at most, so the cause lay elsewhere in the drawn core.

The offset bench without mismatch (``signoff sim signoff/snr_estimator.toml offset --corner tt
--samples 0``) read 9.06% of full scale on the extracted core, with a 450 kHz triangle on y from
-0.128 to +0.176 V about VCMY, against 0.036% and 0.7 mV on the schematic. Scratch runs on copies
of the extracted netlist found the cause by taking out groups of its capacitors:

.. list-table::
   :header-rows: 1

   * - Capacitors kept in the extracted core
     - Output
     - y about VCMY
   * - none
     - -0.03% (-0.08 mV)
     - within 0.7 mV
   * - to VSS and VDD only
     - 0.02%
     - within 3.7 mV
   * - all but those between a clock net and a signal net (91 of 911)
     - 0.004%
     - within 1.2 mV
   * - all
     - 9.06%
     - -0.128 to +0.176 V

The clock nets are CHOP and the eight phases ``chX_ch`` and ``chX_chb`` of the four choppers. Their
spines stood on the 1.6 um pitch beside the spines of chopped nodes over 50 um and more: xchf_ch
beside o_m1 (2.65 fF), xchm_ch beside o_s1 (3.15 fF), xchx_chb beside the ripple sense node o_sa
(2.5 fF), CHOP beside o_f1 and o_s2 (1.9 fF each), and the chopped tracks crossed one phase of a
chopper's clocks and not the other. A switch's own overlap capacitance takes equal charge from
both phases, because each node meets an nfet on one phase and a pfet on the other, but a wire
beside one phase does not, and the demodulators turn the difference into a steady current. On the
schematic, 1 fF from xchf's ch to o_m1 moved the output by +3.2 mV (1.2% of full scale), 1 fF from
xchm's chb to o_m1 by -2.4 mV, and 1 fF from CHOP to o_sa left a +-18 mV triangle on y, since the
ripple loop then nulls the sensed charge and not the triangle.

The script now keeps them apart (``layout/divider_core.tcl``):

* each chopper leaves 3.2 um beside its inverters for the spines of its own two phases, and no
  clock spine stands over its switches;
* the chopped pairs (XP and XN, xg2p and xg2n, o_f1 and o_f2, o_c1 and o_c2, o_s1 and o_s2, o_m1 and
  o_m2, o_sa and o_sb) take their spines first, side by side, right of the choppers, where each of
  their tracks crosses both phases of every chopper it passes;
* in each channel the clock tracks lie farthest from the row, with a supply track between them and
  the signal tracks;
* the pump corridor is 40 um wide to hold the chopped spines, which leaves the nearest chopped
  spine 14 um from the nearest clock spine.

On the redrawn core the same bench reads 0.046% (0.12 mV) with y within 1.6 mV of VCMY. The net
clock charge into each chopped node is at most 0.12 fF times the clock swing, and the new block
figure ``chopped_coupling`` (``make chopped-coupling``, extracted) prints each clock net's
capacitance to each chopped node and the difference within each pair, at most 65 aF. The pump
nodes' figure ``pump_coupling`` reads 8.0 aF at most. The core grew from 60,921 to 66,964 um², and
its own rows hold on its extracted netlist (``signoff run signoff/divider_core.toml``: core_pm
62.3 deg at ff_cold and 100 uA, core_bw 57.5 kHz at ss_hot).

The load-bias sink XNLS is drawn as two 2 um fingers where the schematic has one 4 um device. The
narrow fingers move the load bias lg by 8 mV, and since the load nodes' common mode is set by the
balance of the load sources against the quad currents, with only the 0.35/38 um load resistors to
take the rest, it fell from 1.570 to 1.470 V at tt (operating points of both netlists). The schematic with two 2 um fingers gave 1.461 V and the same zero-mismatch output
(0.25 mV), so the common mode is not what moved row 5.

The whole estimator on the redrawn core runs with ``make signoff-extracted``, which writes the
estimator's configuration with divider_core's layout key and ports
(``scripts/extracted_config.tcl``, into ``build/extracted/``) and runs it whole. Its figures are in
the README. Every locked row is met there at every corner; the project's rows ``offset_duty49`` and
``offset_duty51`` are not: 9.78 and 9.23% of full scale at tt, three sigma of 30 samples, against 6
(the schematic's offset_duty49 reads 5.29% in ``signoff sim`` at tt). Row 5 at 50% duty is met, so the miss is the duty
sensitivity of the mismatch offset, which the drawn core raises: the output moves by up to 22 mV
per 1% of duty on a sample, with opposite signs at 49 and 51%. Attempt 1 on the extracted core: the
ripple loop's sense capacitors at 3.2 by 3.2 um in place of 1.6 by 1.6, four times the sense
charge against the 18 to 25 fF of wiring on each sense net. On one schematic sample the output
moved 4.6 mV per 1% of duty with the old capacitors and 2.6 mV with the new ones, with the same
pump difference at 49, 50 and 51%. offset_duty49 read 5.42% on the drawn core (``signoff sim`` of the row at tt,
30 samples), but with CHOP held the stronger ripple loop closed around the OTA took the divider
loop's gain at 2 uA below unity in ``divider_loop``, on the schematic as well, so the change was not
kept. The item stands in ``signoff/pending``.

That run takes about 300 CPU-minutes, against the 180 that CI has for everything. The extracted
core has 235 MOS devices where the schematic has 116 (the drawn fingers are devices of their own)
and 911 wiring capacitors; a scratch run of the offset deck took 28.8 s on it, 17.0 s with its
capacitors taken out and 11.0 s on the schematic. The start-up row alone, 120 samples of two
transients, takes about 146 CPU-minutes on the drawn core. So the configuration that CI runs keeps
divider_core's schematic, and the drawn core is judged on its own in ``signoff/divider_core.toml``
and in the whole circuit by ``make signoff-extracted``; both are listed in ``signoff/pending``
(extracted_core_rows).

Row 3 with the ripple loop held
-------------------------------

``divider_ac``, which gives row 3 and ``core_bw``, held CHOP but left the ripple loop's pump nodes
live. With CHOP held the ripple loop closes a local loop around the OTA, which lowered the 1 kHz
reference by 3.4 dB at ss_hot, so the -3 dB point was read late: 56.2 kHz at ss_hot with the pumps
live. With 1 F on each pump node and 1 MOhm between them, as ``squarer_ac`` already did, the
schematic read 55.3 kHz at tt, 45.9 at ss_cold, 33.3 at ss_hot and 95.7 at ff_cold, and row 3 was
missed at both slow corners. Every bench that holds CHOP for a small-signal figure now holds the
pump nodes the same way: ``divider_ac``, ``divider_loop``, ``core_loop``, ``squarer_ac`` and
``noise``.

The crossover at 2 uA goes with I_FS·gm1·R_L/Cc, and most of the 2.9 times between ss_hot and
ff_cold is G2's gain through its quads' overdrive, which the loop sees and the law does not. The
top crossover's phase is set mostly by the load nodes' pole (near 13 MHz, the input pair's gate
capacitance on the load nodes) and by the OTA's folding node. Attempts, on the schematic with the
pumps held (``signoff sim`` of ``divider_ac`` and ``divider_loop``) unless the drawn core is named:

1. The Miller capacitor from 32 by 32 to 25 by 25 um alone: row 3 54.1 kHz at ss_hot and 156.6 at
   ff_cold, but the fast crossing (ff_cold, 100 uA) fell from 74.2 to 50.4 degrees at 8.3 MHz,
   which left nothing for the extraction. Not kept.
2. The same capacitor with the output stage doubled (XMPS 48 um in 12 fingers, XM6 16 um in 4,
   15 uA), which moves the output pole up with the crossover: 55.0 degrees at the fast crossing.
3. And the input pair from 20/1 um in 4 fingers to 10/0.5 um in 2, which quarters its gate
   capacitance on the load nodes and lifts their pole: 62.6 degrees at 9.16 MHz at the fast
   crossing, 69.7 degrees at tt and 100 uA; row 3 reads 53.2 kHz at ss_hot, 73.5 at ss_cold and
   153.0 at ff_cold. An input pair of 6/0.3 um gave 64.6 degrees but took row 5 at ss_hot (30
   samples) to 9.24% of full scale; with 10/0.5 um row 5 reads 4.99% there (5.25% before), so 10/0.5
   um is kept.

The drawn core with those sizes (``signoff run signoff/divider_core.toml``) met ``core_bw`` at
every corner (52.8 kHz at ss_hot) but read ``core_pm`` 47.8 degrees at ff_cold and 100 uA against
62.5 on the schematic. A scratch copy of ``divider_loop`` with the extracted wiring capacitance of
each group of nodes added to the schematic (ff_cold, 100 uA) gave the cost of each: the folding and
demodulated nodes f1, f2, c1 and c2 (84 to 96 fF each) 5.9 degrees, the load nodes (63 and 72 fF)
5.1, the mirror's chopped nodes m1, m2, s1 and s2 2.5, yo 1.6, the rest less than 0.5 each, and
14.0 degrees for all together. The folding nodes' pole is the folded cascode's gm over their
capacitance.

4. The nulling resistor from 20 to 26 um (18 to 24 kOhm), a Miller zero nearer the crossover: 63.4
   degrees on the schematic, 47.4 on the drawn core. Not kept.
5. The folded cascodes at 32/1 um in place of 64/2, a quarter of the capacitance: 78.7 degrees on the
   schematic and 62.0 with the wiring added, but row 5 at ss_hot (30 samples) read 8.98% of full
   scale. Not kept.
6. The folding sources at 12 fingers (15 uA, 6.25 uA in each cascode) in place of 9: 75.0 degrees
   on the schematic and 62.2 with the wiring, but row 5 at ss_hot read 8.66%. Not kept.
7. The folding sources at 10 fingers (12.5 uA, 3.75 uA in each cascode): 55.3 degrees with the
   wiring on the schematic, row 5 at ss_hot 5.67%, and on the drawn core ``core_pm`` 55.0 degrees at
   ff_cold and 100 uA (SIGNOFF PASS for divider_core). But every chopped transient took about twice
   as long (the start-up bench at tt 4.4 minutes against 2.2 with 9 fingers, ``signoff sim``), and
   the CI run took 376 CPU-minutes and 60 minutes on 8 cores against 180 and 30. Not kept.
8. The layout reordered with the folding sources back at 9 fingers: the chopper rows between the
   OTA's nmos and pmos rows, the load and degeneration resistors in the filter row, the small
   capacitors over the array's columns, and the chopped pairs' spines in a lane between the sense
   capacitors and the pump spines, the OTA's pairs nearest the choppers. The wiring of f1, f2, c1
   and c2 fell from 82 to 102 fF to 50 to 70 fF, of m1, m2, s1 and s2 from 51 to 63 fF to 31 to 38
   fF, of yo from 175 to 141 fF, and of the load nodes from 63 and 72 fF to 56 and 65 fF. The core
   grew from 70,977 to 84,541 um². ``signoff run signoff/divider_core.toml`` ends SIGNOFF PASS with
   ``core_pm`` 53.5 degrees at ff_cold and 100 uA and ``core_bw`` 52.7 kHz at ss_hot, 66.9 at
   ss_cold, 86.0 at tt and 150.2 at ff_cold. This is the design.

At the fast crossing of transistors against passives (ff, 0 C, 1.98 V, res high, cap low) the drawn
core reads 44.1 degrees at 100 uA (``make crossing-core``), against 49.9 on the core before these
changes. Removing the extracted parasitics group by group on that netlist, the load nodes' wiring
is worth about 5.5 degrees, f1, f2, c1 and c2 3.9, yo 1.9, and the 24.6 fF between Y and qp, the
fringe of the feedforward capacitor, 1.9. The item stays in ``signoff/pending``
(crossing_divider_pm).

Chopped settling of the divider
-------------------------------

The loop margins are double-injection figures with CHOP and the pumps held, so the loop is also
shown with the chopper running: ``divider_settle`` runs the divider core, the chopper stand-in of
G1 and the averager with CHOP at 450 kHz and steps a static current between the load nodes at
100 us. The post step averages y over whole CHOP periods, so that the chopped triangle does not
read as ringing, and prints the peak, the time into a band of 1% of full scale, the first period of
opposite sign after the peak (``tail_pct``) and how far that lobe grows after it (``ring_pct``, the
row's figure, at most 10% of the peak).

The first step, 50 nA at both levels, was 1.4 times the loads' full-scale current at 2 uA but
below the band at 100 uA, so that level showed nothing. Scaled with Idc as 50 nA·Idc/2 uA, the
response at 100 uA read 33% of the peak at ss_hot and 39% at ff_cold: at that size the ripple
loop's correction overshoots after a dip of 124 mV at ss_hot, and the peak grows faster than the
step (2.3, 9.6 and 89 mV at tt for 10, 20 and 50 nA·Idc/2 uA), so the run was out of the loop's
linear range. The bench now steps 10 nA·Idc/2 uA, 28% of the loads' full-scale current and still
several times the three-sigma offset that the ripple loop nulls. With the first sense capacitors,
at 100 uA the divider loop's own settling (near 9 MHz) lay inside one CHOP period, so the period
means showed a one-period kick followed by a monotone tail of the opposite sign from the ripple
integrator (6.0% of the peak at tt, 12.8% at ss_hot, 16.5% at ss_cold), which the first form of the
figure, the largest opposite deviation, read as ringing. The figure now counts only the growth of
the opposite lobe after its first period. With the larger sense capacitors (below) the tail is at
most 0.03% of the peak at 100 uA and 5.1% at ff_cold and 2 uA, ``ring_pct`` at most 1.6% at every
corner and both levels, and y is inside the band 2 to 9 us after the step (``signoff sim
signoff/snr_estimator.toml divider_settle``, schematic).

Ripple integrator leak through the sense nodes
----------------------------------------------

The sense chopper XCHR swaps sa and sb between the pump nodes ip and in at every CHOP edge, so each
capacitance on a sense node moves charge between the pumps once a half period, and the capacitance
between sa and sb four times that: a switched-capacitor leak across the integrator. On the redrawn
core of the whole-circuit run the sense nets carried 44.3 and 42.2 fF of wiring, 13.7 fF of it
between them and 3.6 fF from sa into ipf, past the low-pass, against sense capacitors of about
5 fF. The duty rows ``offset_duty49`` and ``offset_duty51`` read 9.78 and 9.23% of full scale at tt
on the drawn core (three sigma of 30 samples) against 6. Attempt 1, four times the sense capacitors
on that layout, is in "Whole circuit on the redrawn core".

Attempt 2: each sense capacitor now sits right of the sense chopper on a short link of its own from
its two switch tracks, the links 4.8 um apart and mirrored, with no pump wire beside them, and in
both chopper channels the sense tracks lie between the two pump tracks, in opposite orders, so that
each sense net runs beside ip once and beside in once. ``make sense-coupling`` (extracted) prints
each sense net's capacitance into ip, in, ipf and inf and the difference within each pair, as
``pump_coupling`` does for the clocks: sa 1.39 fF into ip and 2.50 into in, sb 1.79 and 2.22,
nothing into ipf or inf; 11.6 and 11.5 fF of wiring on the sense nets in all, 1.16 fF between them
(sums read from the extracted netlist). The couplings into ip and in are not yet equal: 1.10 fF
apart on sa and 0.43 fF on sb, with in the larger on both, so the part that the track order does
not set lies elsewhere on the pump wiring and is still to be found. The duty rows on the drawn core (``signoff sim`` of the
configuration written by ``scripts/extracted_config.tcl``, tt, 30 samples) read 5.14% at 49% and
6.01% at 51%.

Attempt 3: the sense capacitors at 1.6 by 6.4 um in place of 1.6 by 1.6, four times the sense
charge against the same wiring (a 3.2 by 3.2 um square left no room for the chopped pairs' spines).
With the pump nodes now held in ``divider_loop``, the stronger ripple loop no longer reads as a
loss of divider loop gain, which had stopped attempt 1. The duty rows on the drawn core read 3.57%
at 49% and 4.10% at 51%, on the layout before the rows were reordered for the fast crossing
("Row 3 with the ripple loop held", attempt 8); the duty rows have not been run on the reordered
layout, whose sense nets carry 13.0 and 12.9 fF of wiring with 1.39 and 2.50 fF from sa into ip
and in and 1.71 and 2.22 fF from sb (``make sense-coupling``). ``divider_settle`` lost the
ripple integrator's tail at 100 uA (at most 0.03% of the peak at every corner, against 16.5%
before), and row 5 at ss_hot read 5.03% on the schematic.

The first runs of the duty rows on the drawn core stopped at the first time point: the offset
benches print the pump hold's gate and the pump difference from ``benches/offset.inc``, which
names the core's inner nets by their schematic names, and ``scripts/extracted_config.tcl`` renamed
only the decks that name them themselves. It now writes renamed copies of included files too, and
points the copied decks at them.

Start state of the transient benches
------------------------------------

The offset, duty and start-up benches start their transients from an operating point that
ngspice reaches only through its transient fallback, so each now prints at its first time point
the pump hold's gate (``hold_start_v``) and the pump difference (``pump_start_mv``). From the CI run
of revision 744e850 (schematic, 30 samples at each corner; the duty benches and the first transient
of ``startup_samples`` share the offset bench's seeds and start states at tt):

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold asserted (pumps at nk)
     - Hold released
     - Hold gate between the levels
   * - tt
     - 19, pump difference 0
     - 6, -3.4 to 0 mV
     - 5 at 0.72 to 0.75 V, -10.5 to 4.7 mV
   * - ss_cold
     - 16
     - 7, -5.2 to 0 mV
     - 7 at 0.65 to 1.25 V, -12.6 to 4.1 mV
   * - ss_hot
     - 19
     - 3, -2.2 to 0 mV
     - 8 at 0.29 to 0.71 V, -11.8 to 9.1 mV
   * - ff_cold
     - 19
     - 7, -2.0 to 0 mV
     - 4 at 0.78 to 0.79 V, -7.9 to 0 mV

Most samples start with y at a rail and the pumps held at zero, as at power-up. The rest start
with the hold gate partly on, because in the operating point the hold probe's input sits near its
threshold and its delay capacitor has no time to act, and their pumps start up to 12.6 mV apart.
Every sample then settles: ``startup_samples`` compares each sample's output after a supply ramp
with the same sample started from this operating point, within 1 dB at every corner.

Load pfets out of saturation at 85 C
------------------------------------

Row 3 read in the whole estimator on the drawn core, with G1 at the loads and x from the
converter at Idc = 2 uA (``core_ac``), was 46.4 kHz at ss_hot, 41.1 kHz at tt with 85 C and
1.62 V, and 28.9 kHz at ff with 85 C and 1.62 V. ``divider_ac`` with its stand-in for G1 read
52.7 kHz at ss_hot on the same core. The load diode XMLB (3/2 um) mirrored its 2.3 uA about 25
times into each load pfet, near 58 uA, which is more than the 48 uA that G1 and G2 sink from each
load (24 uA each at tt, 22.7 uA from G1 at ff, 85 C and 1.62 V). Each load node therefore rose
until its pfet left saturation. On the schematic XMLP had 0.23 V across it against a vdsat of
0.17 V at tt, and 0.17 V against 0.19 V at ff, 85 C and 1.62 V. The pfets' output conductance then
lowered R_L, most at 85 C. The stand-in sank 28 uA from each load, which kept the pfets saturated,
and set x at 6 mV and 0.15 V common mode at every corner, so the benches built on it could not
show the fault.

``divider_ac``, ``divider_loop`` and ``core_loop`` now run the whole estimator, with G1 and x as
the top level gives them, and ``core_bw`` is row 3 on the drawn core at 0 and 85 C and at 1.62 and
1.98 V at each corner. The stand-in, which ``divider_settle`` and the model's divider block still
use, sinks 24 uA, G1's current at tt.

On the schematic, XMLB at 3.5, 4 and 4.5 um gave row 3 53.6, 55.2 and 54.6 kHz at ss_hot and 60.0
to 60.6 degrees at the fast crossing and 100 uA, against 68.5 degrees with 3 um, because the
saturated loads raise R_L at the fast corners as well. Attempts on the drawn core (``signoff sim
signoff/divider_core.toml core_ac`` at every corner, ``core_loop`` at the fast crossing), and the
offset row on the schematic where named:

1. XMLB at 4/2 um: 49.5 kHz at ss, 85 C and 1.62 V. At ss, 0 C and 1.98 V the load nodes stood
   0.9 V below VDD, the operating point failed gmin and source stepping, and ngspice's transient
   fallback left y at -1.0 V with vs = 0. Not kept.
2. XMLB at 3.5/2 um: every point converged, 50.0 kHz at ss, 85 C and 1.62 V, 50.2 degrees at the
   fast crossing.
3. XMLB at 3.5/2 um and the load resistors from 38 to 39 um: 51.1 kHz at ss, 85 C and 1.62 V, 48.8
   degrees at the fast crossing. In the offset row (``signoff run``, 30 samples) sample 24 at
   ff_cold oscillated at half the CHOP rate, y swinging 0.65 V above and 0.70 V below VCMY over the
   last 20 us, while every other sample stayed within 34 mV. It did so with 38 um resistors and
   with the pump nodes held, so the ripple loop is not the cause. Removing the mismatch of the
   Gilbert cells' x pairs, or of their folding sinks, in scratch copies stopped it. G2's x-referred
   offset stands after the x-port modulator, so the loop gain is K·(x + x_os) in one CHOP phase
   and K·(x - x_os) in the other, and at 2 uA x is only about 6 mV. With the loads saturated the
   gain at ff_cold rose enough for the faster phase to set off the oscillation. Not kept.
4. XMLB at 3.25/2 um and 40 um resistors: the same sample oscillated. Not kept.
5. XMLB at 3.25/2 um and 39 um resistors: row 3 50.6 kHz at ss, 85 C and 1.62 V and 50.8 kHz at
   ff, 85 C and 1.62 V, 48.9 degrees at the fast crossing. Sample 24 at ff_cold rings at half the
   CHOP rate, from 85 mV above to 73 mV below VCMY over 180 to 200 us (6.6 mV with the previous
   loads), and decays: 17 mV above and 5 mV below over 580 to 600 us in a scratch run of 600 us.
   This is the design.
6. The load resistors joined at a common node, with one more resistor from VDD to it, which lowers
   the loads' common level by its drop without changing the differential R_L. On the schematic
   (``divider_ac`` at every locked corner at 0 and 85 C and at 1.62 and 1.98 V), 5, 7, 10 and 20
   um gave row 3 53.7, 54.5, 55.2 and 56.0 kHz at ss, 85 C and 1.62 V (48.6 kHz without), and 5
   and 7 um gave 52.9 and 56.5 kHz at ff, 85 C and 1.62 V (40.0 kHz without), with every point of
   those two met. With 10 um the operating point at ss, 0 C and 1.98 V failed (row 3 read 3.7 kHz
   there), and so did tt, 0 C and 1.98 V with 7 um and 37 um load resistors. Sample 24 at ff_cold
   fell into a limit cycle, y running between 0.65 V above and 0.75 V below VCMY at half the CHOP
   rate, still there at 600 us, with every common resistor tried from 0.5 to 7 um beside the 3.25
   um diode, with 37 or 38 um load resistors, and with the Miller capacitor at 27 um, which lowers
   the loop gain below the design's. Holding the pump nodes, 20 pF on the common node or 100 pF on
   lg did not stop it. With the 3 um diode and 2 um it settled, but row 3 read 26.0 to 37.0 kHz at
   85 C. Not kept.

The pfets now carry 43 of the 48 uA at tt. On the schematic they keep 21 mV above vdsat at ff, 85 C
and 1.62 V, the least, and 57 mV at tt and 85 C, and the drawn core's load nodes stand 0.24 to 0.69
V below VDD over the points of ``core_bw``. On the schematic row 3 reads 40.0 kHz at ff, 85 C and
1.62 V and 46.1 kHz at tt, 85 C and 1.62 V (``divider_ac``), where the drawn core meets it.

What bounds the margin is G2's x-referred offset, the x at which its product vanishes. The Gilbert
cell alone at the top level's port levels (``make sweep-gilbert-offset``, 30 samples at each
corner) gives a sigma of 6.2 to 7.6 mV, against x of 5.1 to 7.0 mV at Idc = 2 uA (``tia_offset``),
so in 10 to 13 of the 30 samples at each corner one CHOP phase has a loop gain of the wrong sign,
and the loop holds only on its average over the CHOP period. Most of it comes from the folding
sinks, 40 uA each, whose mismatch reaches x through the degeneration, where x at 2 uA steers about
0.15 uA. Scratch copies with four and sixteen times their area at the same W/L gave 4.5 and 3.7 mV
at tt, and their drains have 0.11 V to spare at ss, 0 C and 1.62 V, so a higher overdrive does not
fit. With the present loads the offset row over 100 samples at ff_cold (``signoff sim
signoff/snr_estimator.toml offset --corner ff_cold --samples 100``) kept every sample inside y's
range, sample 24 the widest. Every change so far that moved the loads further into saturation at
ff_cold turned that sample's ringing into the limit cycle. A larger margin needs a loop whose gain
keeps its sign in both CHOP phases, for instance with G2's x offset trimmed well below x at 2 uA,
and stays in ``signoff/pending`` (chopped_loop_margin) with the fast and slow crossings.

The whole estimator on the drawn core (``make signoff-extracted`` on revision a53b95a) left offset
sample 6 at ff_cold in that limit cycle, y from 0.65 V above to 0.96 V below VCMY over 180 to 200
us, and sample 10 at ss_cold ringing from 0.37 V above to 0.32 V below. In a scratch copy of that
run, sample 6 does the same with the load diode at 3 um and the resistors at 38 um, the loads of
before, so the drawn core has lost the chopped loop's margin whatever the loads, and row 5 there
stays in ``signoff/pending`` (extracted_core_rows).

Model divider block on the drawn core
-------------------------------------

In the same run model_law failed at tt, and with it the planted converter fault, which can only
be caught where model_law passes: y did not follow the numerator in the model's divider block. The
block holds the ripple loop's pump nodes by the schematic's names, xdut.xota.ip and xdut.xota.in,
which the flat extracted netlist calls xdut.xota_ip and xdut.xota_in. The holds made new floating
nodes, and every operating point of the sweeps failed. model_law now names the core's inner nets
in the block as the netlist's divider_core has them, and fails on a net that it has under neither
name. model_law alone reads 0.19 dB at tt on the drawn core and 0.40 dB on the schematic, as
before (``signoff sim``, model_law at tt).
