SNR estimator datasheet
=======================

Description
-----------

The SNR estimator measures the signal-to-noise ratio of one optical sector of an infrared
wireless-LAN receiver on sky130. It takes the front end's differential pulse amplitude vs and the
sector's ambient photocurrent Idc, whose shot noise sets the noise floor, and gives a differential
output voltage

    OUTP - OUTN = k·vs²/Idc

where vs is the peak amplitude of a 1 MHz tone, or for any waveform twice its mean square.
Best-sector selection and maximal-ratio combining act on this figure, and eight copies run side
by side in the receiver. The circuit is hand-written SPICE at 1.8 V on nfet_01v8, nfet_01v8_lvt,
pfet_01v8, res_high_po and cap_mim_m3_1, untrimmed, with no absolute voltage reference.

The squarer's Gilbert multiplier G1 takes the signal on both ports. The divider forces a second,
matched multiplier G2, which takes the converted ambient current x on one port and the output y
on the other, to deliver the same current, so the Gilbert gain cancels. Both multipliers are
chopped at their X ports, and the divider's OTA demodulates at its folding nodes, so their static
errors move to the chopper frequency.

::

                +-------------+  VTIA   +--------------+  x (den)
      PD  ----->| ambient_tia |-------->| low-pass, /b |-----------+
                +-------------+         +--------------+           |
                                                                   v
                +-------------+  num    +-------------------------------+  y   +----------+
     VSP/VSN -->|   squarer   |-------->|         divider_core          |----->| averager |--> OUTP/OUTN
                | a1, a2, G1  |         | chopped Miller OTA, G2 in f/b |      +----------+
                +-------------+         +-------------------------------+
                     ^   ^ matched tails         ^   ^
     IREF  --> bias -+---|-----------------------+   |      OTA currents, VREFT, VCMY, VREFO
     CHOP  -------------+----------------------------+      chopper clock, 450 kHz

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Level
   * - VDD, VSS
     - supply
     - 1.8 V (1.62 to 1.98 V) and 0 V; VSS is the substrate tie of every block
   * - PD
     - input
     - photodiode cathode, held at VREFT = VDD/18, about 0.1 V; Idc of 1 to 100 uA leaves the pin
   * - VSP, VSN
     - input
     - 0.9 V common mode, vs of 0 to 500 mV peak differential, about 290 kOhm between the pins
   * - IREF
     - input
     - 10 uA into the pin, which sits near 0.93 V at tt
   * - CHOP
     - input
     - 0 V and VDD, 450 kHz, duty 49 to 51%, from the receiver's clock
   * - OUTP, OUTN
     - output
     - OUTP above OUTN by k·vs²/Idc, OUTN at VCMY = 11·VDD/18; about 0.9 MOhm each, for a 1 pF
       gate load and no DC load

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Condition
     - Range
     - Notes
   * - Supply
     - 1.62 to 1.98 V
     - VREFT and VCMY are ratios of VDD
   * - Temperature
     - 0 to 85 C
     -
   * - Ambient current Idc
     - 2 to 100 uA
     - the law holds down to 1 uA at every corner (stretch row)
   * - Amplitude vs
     - 100 to 500 mV peak
     - through 1 kOhm a side in the benches
   * - Photodiode capacitance
     - 20 pF
     - the benches' photodiode
   * - CHOP
     - 450 kHz, 49 to 51% duty
     - kept incommensurate with the 1 MHz tone

The sign-off corners are tt (tt, 1.8 V, 27 C, nominal passives), ss_cold (ss, 1.62 V, 0 C, res and
cap high), ss_hot (ss, 1.62 V, 85 C, res and cap high) and ff_cold (ff, 1.98 V, 0 C, res and cap
low). k = 2.149e-6 A/V and the full scale of 0.2686 V (the output at vs = 500 mV and Idc = 2 uA)
were fitted once at tt and 27 C on the transistors (``make fit-k``).

Electrical characteristics
--------------------------

The table is generated from the sign-off runs that it names (``make datasheet-table``), which
were ``signoff run`` of both configurations on revision 3600c4a, outside CI. The estimator's rows
run on the schematic of every block with estimated wire loads. divider_core is drawn, passes DRC
and LVS in its own configuration, and rows 2 and 3 are judged there on its extracted netlist in
the whole estimator (core_pm and core_bw), with G1 at the loads and x from the converter. Row 3 is
met there at every corner at 0 and 85 C and at 1.62 and 1.98 V, and missed on divider_core's
schematic at ss_hot, which ``signoff/pending`` lists. Row 7 compares the Verilog-A model with the
transistors. The whole estimator on the extracted divider core (``make signoff-extracted``) is
described under "Rows not met" below.

.. include:: datasheet_table.rst

Supply power at tt, Idc = 10 uA and vs = 500 mV is 456 uW without the photocurrent (power bench,
schematic, in the table above). The supply current is 253 uA: 21 uA in bias, 35 uA in ambient_tia,
24 uA in squarer and 173 uA in divider_core, whose loads carry G1's quad current. The drawn divider
core measures 84,541 um².

Rows not met, and limits of use
-------------------------------

Every item in this section stands in ``signoff/pending``, which CI prints.

- Row 3 on the schematic. divider_core's schematic reads 48.6 kHz at ss_hot, against 50 kHz. The
  specification judges row 3 on the extracted core, where core_bw meets it at every corner at 0
  and 85 C and at 1.62 and 1.98 V, 50.6 kHz at worst.
- Crossings of transistors and passives. In the whole estimator on the extracted core, row 3
  reads 45.0 kHz at the slow crossing (ss, 85 C, 1.62 V, res low, cap high) and 49.2 kHz at fast
  and hot with low supply (ff, 85 C, 1.62 V), and the divider loop has 48.9 degrees at the fast
  crossing (ff, 0 C, 1.98 V, res high, cap low) and 100 uA (``make crossing-core``).
- Chopped loop margin. G2's x-referred offset makes the divider loop's gain differ between the
  CHOP phases at 2 uA. Its sigma is 6.2 to 7.6 mV against x of 5.1 to 7.0 mV at 2 uA (``make
  sweep-gilbert-offset``, schematic), so in 10 to 13 of 30 samples at each corner one phase has a
  gain of the wrong sign and the loop holds on its average over the CHOP period. At ff_cold one of
  the 30 offset samples rings at half the CHOP rate (158 mV peak to peak at the end of its 200 us
  run, decaying), and every sample of a 100-sample offset run at ff_cold stays inside y's range.
  The load pfets keep only 21 mV above vdsat at ff, 85 C and 1.62 V on the schematic.
- Output noise. At Idc = 10 uA and vs = 100 mV the output noise, estimated from .noise with CHOP
  held in each phase and integrated from 10 Hz to 10 MHz, is 235% of the output at tt and 210 to
  316% over the corners, and 81 to 127% without flicker noise (``make noise``, schematic), against
  the 20% aimed at. ngspice has no periodic noise analysis, so this is an estimate. By analysis the
  white share cannot fall below about 61% at a 10 us average with the present signal current per
  standing current at the loads (design notes, "Floor of the output noise at 10 us"). A single
  reading of the output after one averager time constant is therefore not an SNR estimate at that
  point. A user averages it further, for example over a frame.
- Extracted core. CI judges the estimator on the schematic of divider_core, since the whole run on
  the drawn core took 447 CPU-minutes (``make signoff-extracted`` on revision a53b95a). In that run
  offset sample 6 at ff_cold stayed in a limit cycle at half the CHOP rate, from 0.65 V above to
  0.96 V below VCMY, so row 5 fails on the drawn core, and sample 10 at ss_cold swung
  from 0.37 V above to 0.32 V below. The other locked rows were met there, row 1 at 1.88 dB at
  ff_cold and the 49% and 51% duty rows at 5.44 and 5.16% of full scale at tt, except row 7, which
  failed on a naming fault of the model's divider block since mended (model_law alone reads 0.19
  dB at tt on the drawn core).
- Supply current. 253 uA at tt without the photocurrent, against the specification's budget of
  about 170 uA, most of it in divider_core (173 uA against 50).
- Error budget and matching. The row-1 error is not yet split over the blocks, and the matching row
  between sectors is not built. Copies differ in gain by 0.45 to 0.47 dB sigma at tt on an earlier
  drawn core (design review, DR41).
- Figures of the plan. The chopper's modulator-to-demodulator delay (7.4 to 9.1 ns against 3),
  d·y at full scale against the quad's V_ov (0.33 at ff_cold against 0.28) and the first stage's
  gm1·R_L (2.9 to 3.7 against 10).

Model
-----

``model/snr_estimator.va`` is a Verilog-A model with the estimator's ports, compiled by OpenVAF
(``make model`` writes ``build/model/snr_estimator.osdi``). It holds one equation a block and no
chopper. Its parameters are fitted at each corner from block runs of the transistors by the
model_law bench and committed as cards in ``model/params/CORNER.inc`` (``make fit-model``).

.. list-table::
   :header-rows: 1
   :widths: 22 48 15 15

   * - Block
     - Equation
     - Parameter
     - tt
   * - converter
     - x = gx·Idc + x0 through one pole at fx
     - gx, fx
     - 2996 V/A, 20.0 kHz
   * - squarer
     - num = kq·va²·(1 - cq·va²), va being vs through one pole at fq
     - kq, cq, fq
     - 2.886e-7 A/V², 0.0073 /V², 20.4 MHz
   * - divider
     - d y/dt = 2π·fd/(kd·xd)·(num - kd·x·y), y within y_min to y_max
     - kd, fd at xd
     - 2.221e-5 A/V², 70.4 kHz at 5.96 mV
   * - averager
     - one RC into each output, r_avg and tau_avg
     - r_avg, tau_avg
     - 915 kOhm, 9.06 us
   * - references
     - VREFT and VCMY as ratios of VDD, PD held through r_pd, IREF into r_iref
     - vreft_ratio, vcmy_ratio
     - 0.0556, 0.611

In a deck, after ``pre_osdi build/model/snr_estimator.osdi`` in the control block and the card's
``.include``, one instance replaces the subcircuit::

    Nsector vdd 0 pd vsp vsn iref chop outp outn snr_tt

y_offset (0 V in the cards) adds an output offset, for records with mismatch. The model has no
supply current, noise, chopper ripple or start-up, and its transient step should stay at 5 ns or
less (design notes, "Transient step of the model records").

The block runs are the converter's DC sweep and AC response with the bias cell, the squarer's
numerator in each held CHOP phase with its outputs at the divider's load level, the divider's
transfer at six x levels in each phase with a stand-in for G1, its range and its crossover, and the
averager's resistance and pole. model_law then runs the ten row-1 points on the transistors and on
the fitted model. Its worst difference is 0.40 dB at tt, 0.49 dB at ss_cold, 0.23 dB at ss_hot and
0.32 dB at ff_cold (``make fit-model``, schematic blocks). At tt the largest is at Idc = 100 uA,
because the model takes one kd, while G2's gain per x spreads by 0.32 to 1.42 dB over the six x
levels of the fit, the most at ss_hot.

Long records on the model
-------------------------

Both records run the model with the tt card (``make records``). Their results are in
``records/``.

The ambient ramp holds Idc at 2 uA for 100 us, then runs three triangles from 2 to 100 uA and back,
1 ms each way, under a 4-PPM stream (one 2-bit symbol every 2 us, 250 ns pulses of 500 mV with
20 ns edges, seeded). Against 2·k·<v²>/Idc, the worst error after the first 100 us is 5.55 dB
(output low) at the 2 uA turn, where the output lags the ambient. The output lags the ideal by
18.0 us, and with that shift the rms error is 0.70 dB and the worst 3.14 dB.

The sector record runs eight instances at different vs and Idc, two of them 0.80 dB apart, each
with its own seeded output offset (3 sigma of 2.6% of full scale). As the ambient of some sectors
ramps and steps, the ideal best sector goes 3, 4, 6, 4, 5, 7. The pick is wrong at 9.4% of the
sample times after the first 100 us, all within 10 to 33 us after a change of the ideal pick, and
at none outside 40 us windows after each change. The worst loss is 5.05 dB of SNR, at such a
change.

Curves
------

.. figure:: plots/law_idc.png

   Row-1 law over Idc at vs = 500 mV at each corner, against k·vs²/Idc.

.. figure:: plots/law_vs.png

   Row-1 law over vs at Idc = 10 uA at each corner.

.. figure:: plots/divider_pm.png

   Divider loop phase margin over Idc at each corner (``make sweep-divider-pm``, schematic).

.. figure:: plots/squarer_response.png

   Squarer response against its gain at 10 kHz, both CHOP phases, DC inputs of 250 and 500 mV.

.. figure:: plots/offset_histogram.png

   Row-5 output at zero amplitude, 30 mismatch samples at each corner, with the 6% limit.

.. figure:: plots/record_ramp.png

   Ambient ramp record on the model.

.. figure:: plots/record_sectors.png

   Best-sector record on the model.

.. figure:: plots/noise.png

   Output noise density at tt in each held CHOP phase (``make noise-plot``).

.. figure:: plots/divider_core_layout.png

   The drawn divider core (``make layout-plot``).

Each plot's title names the run that made it and whether it comes from the schematic, the
extracted core or the model.
