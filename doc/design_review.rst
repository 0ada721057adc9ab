Design review
=============

The faults below were found in the plan before any circuit was drawn, DR1 to DR11 in a first
reading against the specification and DR12 to DR16 in a second one. Every fault was shown with a
concrete case. The table keeps the failing
case, its severity, the fix, and the test or run that covers it. Where the cover is still to come,
the item is listed in ``signoff/pending`` and is said so here.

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
     - divider_pm at 100 uA on ff_cold (schematic); core_pm on the extracted core is still to come
   * - DR4
     - With the loop gain following Rf·R_L, slow transistors against low resistors took row 3 to
       39 kHz.
     - blocks row 3 at a crossing
     - The degenerated X port cancels Rf in K·x. Both crossings are run outside CI.
     - divider_bw at every corner; the crossing runs are still to come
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
     - law_idc and law_vs; the run with a 500 kHz CHOP in step with the tone is still to come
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
     - the .noise bench is still to come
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
     - ``divider_tran`` with a static 50 nA at LP; the offset row on chopped transients. The ripple
       is nulled, but an offset inside divider_core remains (mean plus 3 sigma 88% of full scale at
       tt) and row 5 is still open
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
     - ``make sweep-tia-offset``: over ten mismatch samples at tt and 2 uA, PD - VREFT spreads by
       35 mV (sigma) while x stays within 0.4% (sigma) of 6 mV
   * - DR15
     - A CHOP duty of 51% leaves 2% of the static offset at DC, which is 20% of full scale for an
       offset of 1% of the tail.
     - blocks row 5 with an ordinary clock
     - A duty tolerance on CHOP that fits the offset budget, and the offset row weighted at both
       ends of it.
     - still open
   * - DR16
     - squarer_ac measured the node that the closed divider loop holds down, so a squarer with a
       1 MHz pole read about 50 MHz.
     - blocks row 4 (false pass)
     - The loop is balanced at 10 uA, and a 1 F bench capacitor on G2's quad input holds it there
       during the AC run, so the loaded output is measured against its 10 kHz gain with the loop
       open.
     - squarer_bw
