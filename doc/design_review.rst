Design review
=============

The faults below were found in the plan, DR1 to DR11 in a first reading against the
specification and DR12 to DR16 in a second one before any circuit was drawn, DR17 to DR27 after
the first whole-circuit build, from its netlists, operating points and benches, and DR28 and DR29
with the model and the datasheet's curves, DR30 to DR36 after the divider core was drawn, DR37 to DR42
after the whole circuit was run on the redrawn core, DR43 from row 3 in the whole circuit at 85 C, and DR44 from the whole run on the drawn core. Every fault was
shown with a concrete case. The table keeps the failing case, its severity, the fix, and the test or
run that covers it. Where a fix falls short or its cover is still to come, the item is listed in
``signoff/pending`` and is said so here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - y of 0.40 V drove G2's quad directly, whose 1% range is about 70 mV, so at 2 uA the loop had
       no balance point. x of 0.30 V at 100 uA compressed an undegenerated pair by 1.9 dB.
     - blocks row 1
     - G1 and G2 have a res_high_po-degenerated X port for the denominator and a quad Q port fed
       through the divider d from y.
     - law_idc and law_vs at every corner; ``make sweep-gilbert`` (port linearity at each corner)
   * - DR2
     - An I·R VREFT and Rf both rise at the slow corners, so VTIA needed 1.71 V on a 1.62 V supply
       and the converter clipped near 87 uA.
     - blocks tia_pm
     - VREFT is a fraction of VDD near 0.1 V, with a pfet input pair and an output pfet that
       sources 110 uA with under 0.1 V across it.
     - tia_pm at 2 and 100 uA at every corner; tia_loop prints VDD - VTIA and PD - VREFT
   * - DR3
     - Four non-dominant poles at 10 MHz left 7 to 44 degrees at the 7 MHz top crossover.
     - blocks row 2
     - All non-dominant poles and the Miller zero take at most 40 degrees at the top crossover,
       with a nulling resistor.
     - divider_pm at 100 uA on ff_cold (schematic) and core_pm (extracted core)
   * - DR4
     - With the loop gain following Rf·R_L, slow transistors against low resistors took row 3 to
       39 kHz.
     - blocks row 3 at a crossing
     - The degenerated X port cancels Rf in K·x. Both crossings are run outside CI.
     - divider_bw (schematic) and core_bw (extracted core) at every corner; ``make
       crossing-divider`` at the crossings, where the extracted loop misses 50 degrees at the fast
       crossing (listed in ``signoff/pending``)
   * - DR5
     - res_high_po is -14.8% at its low corner, so at ff_cold the Rf term alone is +1.50 dB.
     - costs row-1 margin
     - The error budget is split per corner with signs.
     - law_idc at ff_cold
   * - DR6
     - Static feedthrough and OTA offset are tens of times the 0.006% of the tail that row 5
       allows.
     - blocks row 5
     - Both X ports are chopped and the OTA is demodulated at its folding nodes with the load
       mirror chopped. G2's quad is sized for 4% of full scale at three sigma.
     - offset at every corner; ``make sweep-offset`` (chopped transients over five seeds at tt)
   * - DR7
     - G2 equals G1, so the divider's 50 uA was spent before its OTA.
     - costs row-2 margin
     - Converter 40, squarer 40, divider 60, bias and averager 30 uA.
     - power prints the supply current of each block
   * - DR8
     - A modulator to demodulator delay turns the squarer's 2 MHz ripple into a DC error of 4τ/T.
     - costs row-1 margin
     - CHOP at 450 kHz, incommensurate with the 1 MHz tone, identical choppers, τ under 3 ns.
     - law_idc and law_vs; ``make chop-in-step`` (law_idc with a 500 kHz CHOP in step with the
       tone). The delay is still 7 to 9 ns (DR27)
   * - DR9
     - squarer_ac at zero input measures zero gain, because the slope 2·K·va vanishes there.
     - blocks row 4
     - DC differential inputs of 250 and 500 mV through the bench sources, both CHOP phases.
     - squarer_bw; the bench prints the gain ratio of the two inputs; measurement tests
   * - DR10
     - At 10 uA and 100 mV the signal current is about 1 nA against about 0.5 nA rms of noise,
       which transient benches cannot see.
     - quality, no row
     - The datasheet states the output noise from .noise at that point as a share of the output.
       The noise bench holds CHOP in each phase, feeds the tone as a DC difference at its rms and
       integrates from 10 Hz to 10 MHz. The worse phase gives 190 to 338% over the corners, and
       62 to 109% without flicker noise, against 20%, so the item is listed in
       ``signoff/pending``.
     - ``noise`` at every corner (``make noise``), with no row while it misses; its measurement
       tests; ``doc/plots/noise.png``
   * - DR11
     - The chopper at G2's X port is a switched-capacitor load of about 1 MOhm for 0.5 pF, which
       lowers b by the ratio of the low-pass output impedance to it.
     - costs row-1 margin
     - The low-pass output impedance is kept well below it.
     - law_idc at every corner
   * - DR12
     - With mismatch, the two quad pairs of G1 and G2 can leave a static offset worth about 4 V at
       y. Chopped, it is a 450 kHz square wave that slews y by about 2 V peak to peak at 2 uA, so y
       clips and its average is wrong. The law rows have no mismatch.
     - blocks rows 1 and 5
     - A ripple-reduction loop in the OTA returns a correction current to the folding nodes ahead
       of the demodulator.
     - ``divider_tran`` with a static current at LP; the offset row on chopped transients, where
       every sample's y settles within about 30 mV of VCMY on the schematic
   * - DR13
     - With a static offset of 0.5% of the tail both CHOP-phase operating points rail, and their
       mean is the midpoint of the rails, whatever the offset.
     - blocks row 5 (false pass)
     - The offset row averages a chopped transient of each sample over its last whole 20 us period,
       and a sample whose y leaves 0.6 V about VCMY fails instead of being averaged.
     - offset bench and its measurement tests
   * - DR14
     - The converter amplifier's offset adds to VTIA - VREFT. At 2 uA a 3 mV offset moves the
       output by 1 dB, and the chopper treats it as signal.
     - blocks row 1, sector choice
     - x is taken across Rf, from VTIA to PD, so the amplifier's offset does not enter it.
     - tia_offset, a row of the project's own (PD within 15 mV of VREFT, 30 samples at every
       corner), whose bench also prints x
   * - DR15
     - A CHOP duty of 51% leaves 2% of the static offset at DC, which is 20% of full scale for an
       offset of 1% of the tail.
     - blocks row 5 with an ordinary clock
     - CHOP duty is specified as 49 to 51%, and the offset row is run at both ends.
     - offset_duty49 and offset_duty51, rows of the project's own at tt with 30 samples
   * - DR16
     - squarer_ac measured the node that the closed divider loop holds down, so a squarer with a
       1 MHz pole read about 50 MHz.
     - blocks row 4 (false pass)
     - The loop is balanced at 10 uA, and a 1 F bench capacitor on G2's quad input holds it there
       during the AC run, so the loaded output is measured against its 10 kHz gain with the loop
       open.
     - squarer_bw
   * - DR17
     - G2 delivered 2.3 nA at x(2 uA) and full scale, so 1 nA of static error after the OTA's
       demodulator moved y by 16% of full scale and row 5 read 88%. The error was the threshold
       mismatch of the folded cascodes and the chopped load mirror.
     - blocks row 5
     - Gilbert tails, a2 and d raised for I_FS of at least 25 nA at ss_hot, larger and longer
       cascodes and mirror, the ripple loop's correction moved to the loads. gm1·R_L stays at 2.9 to
       3.8 against the 10 aimed at.
     - offset at every corner; ``divider_budget`` prints I_FS, gm1·R_L and y per nA after the
       demodulator at each corner
   * - DR18
     - The ripple loop's correction pair took up to 1.3 uA from each folding node, leaving the folded
       cascodes 1.0 uA at ff_cold.
     - costs rows 2, 3 and 5
     - The correction is sunk from the loads ahead of the OTA, so the folded branch never carries
       it.
     - ``divider_budget`` prints the folded cascode currents with 1 uA of correction at a load
   * - DR19
     - The ripple loop's pump nodes sit where leakage puts them, and the correction tail went into
       triode.
     - blocks row 5
     - The correction tail is saturated (0.15 V across it at ss_cold). The pump common mode is
       still set by leakage, 0.82 to 0.99 V over the corners.
     - ``divider_budget`` prints the pump common mode; listed in ``signoff/pending``
   * - DR20
     - A 10 us ambient ramp took PD to -90 mV at ss_hot, and mismatch put PD 35 mV (sigma) from
       VREFT.
     - blocks row 1 in use
     - An undegenerated converter input pair with long folding sinks, and folded branches sized for
       the ramp's slew.
     - tia_offset and tia_ramp, rows of the project's own at every corner
   * - DR21
     - The converter's output sink was in triode at 2 uA and its output pfet at 100 uA, at ss_hot.
     - costs rows 1 and 2 at the ends
     - A wider output pfet and a sink with its own bias diode.
     - tia_loop prints both devices' vds - vdsat
   * - DR22
     - A single series injection showed a second unity crossing of the divider loop near 100 MHz.
     - row 2 undecided
     - Double injection (voltage and current) in each CHOP phase. The crossing was the single
       injection's error.
     - divider_loop, core_loop and tia_loop, with the measurement's tests; ``divider_step`` (a
       chopped step at 2 and 100 uA at every corner)
   * - DR23
     - 140 mV of d·y on the quad at ff_cold compresses by 3.2%, about +0.2 dB on top of the Rf term.
     - blocks row 1 at ff_cold
     - d·y at full scale kept near 0.28·V_ov. It is 0.32·V_ov at ff_cold, because less would take
       I_FS at ss_hot under 25 nA within the supply budget.
     - law_idc at ff_cold; ``make sweep-gilbert``; listed in ``signoff/pending``
   * - DR24
     - A lean quad (delta-I/I_q of 0.83) made G2 13% too strong at 100 uA.
     - blocks row 1 at ss_hot
     - The quad's standing current is over three times the largest X swing (0.26 of it at tt,
       0.30 at ff_cold).
     - law_idc at ss_hot; ``make sweep-gilbert``
   * - DR25
     - R_L, gm1, V_ov and the MIM value moved the loop gain 2.6 times between the crossings.
     - blocks row 2 or 3 at a crossing
     - The OTA's first stage is biased from a constant-gm reference in the bias cell.
     - ``make crossing-divider`` (divider_loop and divider_ac at the crossings); the extracted loop
       has 47.4 degrees at the fast crossing and 100 uA, listed in ``signoff/pending``
   * - DR26
     - The row-5 budget held at tt only, because I_FS fell to 18.6 nA at ss_hot.
     - blocks row 5 at ss_hot
     - I_FS of at least 25 nA at ss_hot.
     - offset at ss_hot; ``divider_budget``
   * - DR27
     - The first build's 9 ns of chopper delay costs 0.16 dB with a CHOP in step with the tone.
     - costs row 1
     - The chopper switches alone take 0.2 to 1.2 ns, but the path through G1's quad source node
       still takes 7.4 ns at tt and 9.1 ns at ss_hot.
     - ``chopper_delay``; ``make chop-in-step``; listed in ``signoff/pending``
   * - DR28
     - With CHOP held, the ripple loop's correction pair feeds y back onto the loads and takes the
       squarer_ac gain 9 to 16 dB down at 10 kHz, so row 4 was read against a reference below the
       passband (26.6 MHz at ss_hot in place of 8.0 MHz).
     - hid a near miss of row 4
     - squarer_ac holds the ripple loop's pump nodes for the small signal as it holds G2's quad
       input; the noise bench holds them too.
     - squarer_ac at every corner in ``signoff run``; ``make noise``
   * - DR29
     - The model's constants come from block runs, so a slip in the top level's wiring moves the
       whole circuit and not the model.
     - hides top-level faults from the model
     - model_law compares the fitted model with the whole circuit on the ten row-1 points at tt.
     - model_law; the planted fault ``tests/faults/converter_reference.patch`` (the converter wired
       to VCMY in place of VREFT) fails it
   * - DR30
     - With the first drawn core in the whole circuit, unequal CHOP coupling into the ripple
       loop's pump nodes read 6.5 to 36.5% of full scale at zero mismatch; on the schematic 1 fF
       from CHOP into ip moved the output by 98.6 mV, because the pump nodes drove the
       correction pair directly.
     - blocks rows 1 and 5 on the drawn core
     - A 0.5 MOhm and 3.7 pF low-pass between the pump nodes and the correction pair, and pump
       wiring drawn mirrored (4.9 aF of imbalance at most).
     - ``clock_coupling`` (at most 5.5 mV per fF at tt and 3.0 at ss_hot, schematic);
       ``pump_coupling`` (extracted, 8.0 aF at most on the redrawn core); row 5 on the extracted
       core in ``make signoff-extracted``, which CI does not run (``signoff/pending``,
       extracted_core_rows)
   * - DR31
     - Started with mismatch, a sample settled 2.9 dB away from its operating-point start. The pump
       capacitors stood on VSS, so after the supply ramp the pump nodes sat near 0 V, the
       correction pair was cut off and the pump drifted.
     - blocks the function in use
     - Pump and filter capacitors on nk, and the pump nodes held at nk while the OTA's output
       stage saturates. The clamp of the pump difference was tried and cost row 5 (listed in
       ``signoff/pending``).
     - ``startup_samples`` (30 samples at every corner, each within 1 dB of its own
       operating-point start); startup
   * - DR32
     - The 380/1 weak-inversion loads added about 0.25 pF to each load node, which cost row 4 and
       the fast crossing once drawn.
     - costs rows 2 and 4
     - 76/2 loads in strong inversion on their own bias diode; the drawn load nodes carry 71 and
       80 fF.
     - squarer_ac and divider_loop on the extracted core (``make signoff-extracted``); the fast
       crossing reads 49.9 deg against 50 on the redrawn core (``signoff/pending``,
       crossing_divider_pm)
   * - DR33
     - The white output noise at 10 uA and 100 mV was 62 to 109% of the output, most of it from the
       weak-inversion loads.
     - costs the estimate's usefulness at low SNR
     - Strong-inversion loads, and each device class's share printed by the noise bench.
     - ``make noise``; still listed in ``signoff/pending`` (noise_share)
   * - DR34
     - The supply current was 242 uA at tt, 162 uA of it in the divider core, against a budget of
       about 170 uA.
     - costs the eight-sector budget
     - The power bench prints each block's current against its budget, and the design notes give
       the reason for the divider's overrun.
     - power
   * - DR35
     - The row-1 error is shown for the whole circuit only, with no share per block.
     - a missing deliverable
     - Not built yet.
     - listed in ``signoff/pending`` (error_budget)
   * - DR36
     - With the redrawn core in the whole circuit, row 5 read 22.8 to 36.4% of full scale, and the
       offset bench without mismatch 9.06% at tt with a 0.3 V triangle on y. The layout script set
       clock spines on the pitch beside the spines of chopped nodes (2.5 to 3.2 fF over 50 um and
       more), and the chopped tracks crossed one clock phase of their own chopper and not the
       other, so each CHOP edge left unequal charge that the demodulators turned into a steady
       offset; the schematic gives 1.2% of full scale per fF from xchf's clock to o_m1.
     - blocks row 5 on the drawn core
     - The chopped pairs' spines leave the choppers to the right side by side, each chopper's
       clock spines stand beside its inverters, and clock tracks lie behind a supply track. The
       same bench reads 0.046%.
     - ``chopped_coupling`` (``make chopped-coupling``, extracted: each clock's difference into
       each chopped pair, at most 65 aF); row 5 in ``make signoff-extracted``
   * - DR37
     - On the drawn core, the offset rows at CHOP duty of 49 and 51% read 9.78 and 9.23% of full
       scale at tt (three sigma of 30 samples) against 6. The ripple loop's sense nodes swap
       between the pump nodes at every CHOP edge, so each capacitance on them moves charge between
       the pumps: 44.3 and 42.2 fF of wiring, 13.7 fF of it between sa and sb, against sense
       capacitors of about 5 fF, an 18 MOhm leak across the pump at 450 kHz.
     - blocks the project's duty rows on the drawn core
     - Each sense capacitor on a short link of its own beside the sense chopper, the links apart
       and mirrored, and the sense tracks between the two pump tracks in both chopper channels in
       opposite orders: 11.6 and 11.5 fF of wiring, 1.16 fF between them, nothing into ipf or inf,
       but 1.10 fF more into in than into ip on sa (0.43 fF on sb), not yet equal.
       Then sense capacitors of 1.6 by 6.4 um in place of 1.6 by 1.6 (four times the sense charge).
     - ``sense_coupling`` (``make sense-coupling``, extracted, beside ``pump_coupling``);
       offset_duty49 and offset_duty51 on the drawn core (design notes, "Ripple integrator leak
       through the sense nodes"), which CI does not run (``signoff/pending``, extracted_core_rows)
   * - DR38
     - CI judges the estimator on divider_core's schematic; the drawn core is judged whole only
       outside CI, at about 325 CPU-minutes against CI's 180.
     - the drawn core is unguarded in CI
     - Not fixed yet: the cheaper simulation of the drawn core is still to be built.
     - listed in ``signoff/pending`` (extracted_core_rows)
   * - DR39
     - The supply current is above the specification's budget of about 170 uA and was not listed;
       the README's per-block table gave the first core's figures.
     - a figure of the specification unmet and unlisted
     - Listed in ``signoff/pending`` (supply_budget) with each block's figure: 253 uA at tt, the
       divider core 173 uA against 50, after its OTA's output stage was doubled for row 3.
     - ``power`` per block at tt; ``signoff/pending`` (supply_budget)
   * - DR40
     - The offset, start-up and duty benches start from an operating point that ngspice reached
       only by its transient fallback, at every corner.
     - results may depend on the solver's path
     - Each prints at its first time point the pump hold's gate (``hold_start_v``) and the pump
       difference (``pump_start_mv``). At each corner 16 to 19 of 30 samples start with the hold
       asserted and 4 to 8 with its gate between the levels and the pumps up to 12.6 mV apart.
     - offset, offset_duty49, offset_duty51 and startup_samples (design notes, "Start state of
       the transient benches")
   * - DR41
     - Copies differ in gain by 0.45 to 0.47 dB sigma at tt and 0.49 to 0.51 dB at ff_cold on the
       drawn core (law_idc over ten mismatch samples), and at ff_cold samples reach 2.45 dB at 2 uA
       and 2.90 dB at 100 uA, past row 1's 2 dB.
     - costs the sector pick and row 1 in most copies at ff_cold
     - Not fixed yet: the matching row and the error budget per corner are still to be built.
     - listed in ``signoff/pending`` (error_budget)
   * - DR42
     - ``divider_ac`` held CHOP but not the pump nodes, so the ripple loop's local loop around the
       OTA lowered its 1 kHz reference and row 3 was read late: 56.2 kHz at ss_hot with the pumps
       live against 33.3 kHz with them held (schematic), so row 3 was missed at both slow
       corners.
     - blocks row 3, a row of the specification
     - Every bench that holds CHOP for a small-signal figure holds the pump nodes. The divider
       loop's gain at 2 uA rose with a Miller capacitor of 25 by 25 um, a doubled output stage
       and an input pair of 10/0.5 um (design notes, "Row 3 with the ripple loop held"); the
       chopped step of static current at the loads shows the running loop settling.
     - divider_bw at every corner; core_bw and core_pm on the drawn core in
       ``signoff/divider_core.toml``; ``divider_settle`` at 2 and 100 uA at every corner; the
       fast crossing on the drawn core in ``signoff/pending`` (crossing_divider_pm)
   * - DR43
     - Row 3 read 28.9 kHz at ff, 85 C and 1.62 V on the drawn core: the load pfets left
       saturation.
     - blocks row 3
     - Load diode 3.25 um, load resistors 39 um.
     - ``core_bw`` at 0 and 85 C, 1.62 and 1.98 V
   * - DR44
     - On the drawn core, offset sample 6 at ff_cold sits in a limit cycle at half the CHOP rate.
     - row 5 fails
     - Not fixed yet: needs a divider loop whose gain keeps its sign in both phases.
     - listed in ``signoff/pending`` (chopped_loop_margin, extracted_core_rows)
