# SNR estimator

A transistor-level SNR estimator for one optical sector of a sky130 infrared wireless-LAN
receiver. It takes the front end's differential pulse amplitude vs and the sector's ambient
photocurrent Idc, whose shot noise sets the noise floor, and gives a differential output
OUTP - OUTN = k·vs²/Idc. Best-sector selection and maximal-ratio combining act on it. Eight
copies run side by side, so each must stay within 0.6 mW. The circuit descends from the divider
and Gilbert-multiplier estimator of "A CMOS Signal to Noise Measurement Circuit for Infrared
Sectored Receivers" (Alves, Aguiar, Santos), sections II to IV.

```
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
```

## Results

The figures below come from `signoff run` of both configurations on revision 3600c4a
(2026-12-25), run outside CI on this machine. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V,
0 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, 0 C), with the passives at the corners' own
extremes. The estimator's rows run on the schematic of every block. divider_core is drawn and
passes DRC and LVS, and its own configuration judges rows 2 and 3 on its extracted netlist in the
whole estimator, the other blocks as schematics. divider_core ends `SIGNOFF PASS`. The estimator
ends `SIGNOFF OPEN`, because row 3 on divider_core's schematic reads 48.6 kHz at ss_hot. The
specification judges row 3 on the extracted core, where it is met at every corner at 0 and 85 C
and at 1.62 and 1.98 V (core_bw), and the schematic's miss stands in `signoff/pending`. k =
2.149e-6 A/V and a full scale of 0.269 V were fitted at tt by `make fit-k`. The datasheet,
`doc/datasheet.rst`, gives every row's minimum, typical and maximum.

| Row | Figure | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| 1 | law_idc.error_db, Idc of 2 to 100 uA | at most 2 dB | 1.71 dB | ff_cold | schematic | met |
| 1 | law_vs.error_db, vs of 100 to 500 mV | at most 2 dB | 1.48 dB | ss_hot | schematic | met |
| stretch | law_1ua.error_db | at most 2 dB | 1.74 dB | ss_hot | schematic | met (gates nothing) |
| 2 | divider_loop.pm_deg at 2 and 100 uA | at least 50 deg | 76.7 deg | ss_cold, 100 uA | schematic | met |
| 2 | core_loop.pm_deg at 2 and 100 uA (core_pm) | at least 50 deg | 68.6 deg | ff_cold, 100 uA | extracted core | met |
| 3 | divider_ac.bw_khz | at least 50 kHz | 48.6 kHz | ss_hot | schematic | missed, pending |
| 3 | core_ac.bw_khz at 0 and 85 C, 1.62 and 1.98 V (core_bw) | at least 50 kHz | 50.6 kHz | ss, 85 C, 1.62 V | extracted core | met |
| 4 | squarer_ac.bw_mhz | at least 8 MHz | 13.2 MHz | ss_hot | schematic | met |
| 5 | offset.out_pct, mean plus 3 sigma of 30 samples | at most 6% | 3.14% | ss_hot | schematic | met |
| 5 | offset.out_pct on the drawn core (`make signoff-extracted`, a53b95a) | at most 6% | sample 6 in a limit cycle at half the CHOP rate | ff_cold | extracted core | missed, pending |
| 6 | power.supply_uw | at most 600 uW | 456 uW | tt | schematic | met |
| 7 | model_law.diff_db, model against transistors on the ten row-1 points | at most 1 dB | 0.40 dB | tt | model and schematic | met |
| function | function.ratio_error_db at tt | at most 2 dB | 0.36 dB | tt | schematic | met |
| function | function.ratio_error_db | at most 2 dB | 0.45 dB | ss_cold | schematic | met |
| stability | tia_loop.pm_deg at 2 and 100 uA | at least 50 deg | 74.0 deg | ff_cold, 2 uA | schematic | met |
| start-up | startup.error_db | at most 1 dB | 0.0032 dB | ff_cold | schematic | met |
| own | startup_samples.error_db, 30 samples at every corner | at most 1 dB | 0.11 dB | ss_hot | schematic | met |
| own | divider_settle.ring_pct at 2 and 100 uA | at most 10% of the peak | 0.40% | ff_cold, 100 uA | schematic | met |
| own | tia_offset.pd_offset_mv, \|PD - VREFT\| of the converter alone with an ideal reference and bias, mean plus 3 sigma of the magnitudes of 30 samples | at most 15 mV | 1.73 mV | ss_cold | schematic | met |
| own | tia_ramp.pd_lowest_mv, 2 to 100 uA in 10 us and back | at least 0 mV | 48.5 mV | ss_hot | schematic | met |
| own | offset_duty49.out_pct and offset_duty51.out_pct | at most 6% | 3.11% | tt, 49% duty | schematic | met |

Row 3 is read in the whole estimator, with G1 at the divider's loads and x from the converter at
Idc = 2 uA (design notes, "Load pfets out of saturation at 85 C"). `.ci/run` on clean clones of
revisions 80a48d8 and 2a20820, which differ only in this paragraph, gave the same figures in both
configurations and took 23 and 27 minutes on 8 cores and 153 and 183 CPU-minutes (`time bash
.ci/run`), the second over the 180 CPU-minutes that CI allows (`signoff/pending`, ci_budget).

Both planted circuit faults are caught in the run above: the divider tapped one unit high fails
law_idc, and the converter wired to VCMY in place of VREFT fails model_law. The planted layout
fault fails divider_core's LVS. Row 4 is read with the ripple loop's pump nodes held for the small
signal (design review, DR28).

The Verilog-A model, `model/snr_estimator.va`, is fitted at each corner from block runs by the
model_law bench (`make fit-model`). Against the transistors on the ten row-1 points it differs by
at most 0.40 dB at tt, 0.49 dB at ss_cold, 0.23 dB at ss_hot and 0.32 dB at ff_cold. On the tt
card, the ambient ramp record (2 to 100 uA and back under a 4-PPM stream) lags the ideal by 18 us
and is within 3.1 dB of it with that shift, 5.6 dB without. The best-of-eight record picks the
wrong sector at 9.4% of its sample times, all within 33 us of a change of the best sector
(`make records`, model).

The offset rows run a chopped transient of 200 us for each sample. While the OTA's output stage
saturates, as it does in the operating point, where y sits at a rail, the ripple loop's pump nodes
are held at nk, so the operating point that each transient starts from is defined. The pump and
filter capacitors stand on nk, and the correction pair takes the pump difference through a
0.5 MOhm and 3.7 pF low-pass, which brings the output's sensitivity to clock charge on a pump node
to at most 5.5 mV per fF (`clock_coupling`, schematic). The start-up row of the project's own,
`startup_samples`, runs the start-up bench on 30 mismatch samples at every corner.

On the drawn divider core. `make signoff-extracted` runs the estimator's configuration with
divider_core's layout key, so that the core is its extracted netlist in every row and the other
blocks are schematics. It took 447 CPU-minutes and 59 minutes on 8 cores on revision a53b95a, more
than CI's whole budget, so the configuration in CI keeps divider_core's schematic
(`signoff/pending`, extracted_core_rows). In that run row 5 failed at ff_cold, because offset
sample 6 at ff_cold stayed in a limit cycle at half the CHOP rate, y swinging from 0.65 V above to
0.96 V below VCMY (`signoff/pending`, chopped_loop_margin); the other locked rows were met (row 1
1.88 dB at ff_cold, the duty rows 5.44 and 5.16% at tt), except row 7 and the planted converter
fault, which failed on a naming fault of the model's divider block since mended (model_law alone,
0.19 dB at tt on the drawn core). On the present core, divider_core's own configuration
meets row 2 (core_pm, 68.6 deg at ff_cold and 100 uA) and row 3 (core_bw, 50.6 kHz at ss, 85 C and
1.62 V, and 50.8 kHz at ff, 85 C and 1.62 V), both in the whole estimator. At the crossings (`make
crossing-core`) row 3 reads 45.0 kHz at slow_crossing and 49.2 kHz at fast_hot_low, and the loop's
margin 48.9 deg at fast_crossing and 100 uA, all listed in `signoff/pending`. The clock
figures are 12.8 aF into the pump pairs (`make pump-coupling`) and 71.7 aF into the chopped pairs
(`make chopped-coupling`) at most (design notes, "Ripple integrator leak through the sense nodes",
"Load pfets out of saturation at 85 C"; design review, DR36 to DR43).

The supply current at tt, Idc = 10 uA and vs = 500 mV is 253 uA without the photocurrent, against
the specification's budget of about 170 uA, and stands in `signoff/pending` (supply_budget). The
power bench prints each block's current beside its budget as `BLOCK_amps_ua`, `BLOCK_budget_ua`
and `BLOCK_over_ua` (the power bench in the run above, schematic):

| Block | Current | Budget |
|---|---|---|
| bias, with the passive averager | 20.6 uA | 30 uA |
| ambient_tia, without the photocurrent | 35.0 uA | 40 uA |
| squarer | 24.3 uA | 50 uA |
| divider_core | 173.2 uA | 50 uA |

G1's quad current flows from VDD through the divider's loads, so it counts in divider_core, and the
divider's OTA carries 15 uA in its output stage, doubled for row 3. The drawn divider core measures
84,541 um² (`signoff run signoff/divider_core.toml`).

![law over the ambient current](doc/plots/law_idc.png)

![settling at 2 uA](doc/plots/settling.png)

![divider core layout](doc/plots/divider_core_layout.png)

The second plot is a transient of the whole circuit at tt with the chopper running. The layout
plot shows the drawn divider core.

The output noise at Idc = 10 uA and vs = 100 mV is an estimate from .noise with CHOP held in
each phase, since ngspice has no periodic noise analysis (`make noise`, schematic, not part of the
sign-off run above). Integrated from 10 Hz to 10 MHz, the worse phase is 235% of the output at tt
and 316% at ss_hot, and 97% and 127% without flicker noise, against the 20% aimed at. A running
chopper moves the flicker noise of the chopped devices out of the band, which held phases cannot
show, but it leaves the white noise of the divider's loads and the Gilbert quads. The bench prints
the white noise of each device class beside the signal, and at tt the load sources give 0.84 mV and
the eight quad devices 1.05 mV against 2.13 mV of output. The item stands in `signoff/pending`
(design notes, "Output noise at 10 uA and 100 mV"). The figures and the plot below come from the
run of revision 3600c4a.

![output noise density](doc/plots/noise.png)

## Set-up and use

The project needs ngspice, OpenVAF, Magic, Netgen, KLayout, Tcl with tcllib, GNU make and the
sign-off command `signoff`, with the sky130 PDK under `$PDK_ROOT`. ngspice, OpenVAF, Magic,
Netgen, KLayout and `signoff` come with the machine image, and the rest are Debian packages. `signoff` is the
project's sign-off: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`, which lists every unmet row with its measured
figure.

| Step | Command |
|---|---|
| Set-up: packages | `apt-get install -y tcl tcllib make git rsync` |
| Set-up: draws the divider core, compiles the model and checks the configurations | `make` |
| Main job: every row at every corner, both configurations | `make signoff` |
| Tests: measurement tests, then the sign-off | `make test` |

Other targets:

| Target | Purpose |
|---|---|
| `make layout` | runs `layout/divider_core.tcl` in Magic and writes `build/layout/divider_core.gds` |
| `make layout-plot` | draws `doc/plots/divider_core_layout.png` from the GDS with KLayout |
| `make fit-k` | fits k and full scale to the ten row-1 points at tt and 27 C and writes `benches/constants.inc` |
| `make model` | compiles `model/snr_estimator.va` with OpenVAF into `build/model/snr_estimator.osdi` |
| `make fit-model` | runs model_law at the four corners and writes the model's cards `model/params/CORNER.inc` |
| `make unit-test` | the Tcl tests of the measurement, fitting and results-table code, and of the x-offset block bench on an ideal multiplier |
| `make plots` | the datasheet's plots in `doc/plots/` from the sign-off run in `RUN` (default `build/signoff/snr_estimator`) and from `sweeps/divider_pm.txt` (needs gnuplot) |
| `make datasheet-table` | writes `doc/datasheet_table.rst` from the sign-off runs in `RUN` and `CORE_RUN` (default `build/signoff/divider_core`) |
| `make sweep-gilbert` | Gilbert port linearity at each corner |
| `make sweep-gilbert-offset` | the Gilbert cell's x-referred offset over 30 mismatch samples at each corner, at the port levels of Idc = 2 uA |
| `make sweep-squarer` | squarer bandwidth at each corner, block level |
| `make sweep-tia`, `make sweep-divider` | loop phase margins at 2 and 100 uA at each corner |
| `make sweep-divider-pm` | the divider loop's phase margin at 2, 5, 14, 37 and 100 uA at each corner |
| `make sweep-bias` | bias currents and references at each corner |
| `make sweep-offset` | chopped transients at zero amplitude over five mismatch seeds at tt |
| `make sweep-tia-offset` | the converter's offset over 30 mismatch samples at each corner |
| `make sweep-clock-coupling` | the output change for 1 fF from each ripple-demodulator clock phase into each pump node, at tt and ss_hot |
| `make pump-coupling` | the extracted divider core's capacitance from each clock net into each pump net, and each clock net's imbalance |
| `make sense-coupling` | the extracted capacitance from the ripple loop's sense nets into each pump net, and each sense net's imbalance between ip and in |
| `make chopped-coupling` | the same for the chopped pairs around the divider core's four choppers |
| `make crossing-core` | the loop and bandwidth benches of the whole estimator on the extracted divider core at the three crossing corners (`benches/crossings_core.toml`), the bandwidth also at 0 and 85 C and 1.62 and 1.98 V |
| `make signoff-extracted` | the estimator's configuration with divider_core's layout key, run whole (outside CI: 447 CPU-minutes on revision a53b95a) |
| `make noise` | the output noise estimate at Idc = 10 uA and vs = 100 mV at each corner |
| `make noise-plot` | draws `doc/plots/noise.png`, the output noise density at tt in each held CHOP phase |
| `make records` | both long records on the Verilog-A model, `make record-ramp` and `make record-sectors`, with the parameter card named by `RECORD_CARD` (model/params/tt.inc unless given) |
| `make crossings` | each block's shortest bench at the crossings of transistor and passive corners, CHOP stopped in either phase, a 500 kHz CHOP in step with the tone, and ambient steps |

A sweep writes what it printed to `sweeps/NAME.txt`, failures too. The crossing corners are
slow_crossing (ss, 1.62 V, 85 C, res low, cap high), fast_crossing (ff, 1.98 V, 0 C, res high, cap
low) and fast_hot_low (ff, 1.62 V, 85 C), defined in `benches/crossings.toml` outside CI.

A record writes its figures to `records/ramp.txt` or `records/sectors.txt` and its plots to
`doc/plots/`. It stops with an error when ngspice fails or its output does not parse.

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), 0 V |
| PD | input | photodiode cathode, held at VREFT = VDD/18; Idc of 1 to 100 uA leaves the pin |
| VSP, VSN | input | 0.9 V common mode, vs of 0 to 500 mV peak differential |
| IREF | input | 10 uA into the pin |
| CHOP | input | 0 V and VDD, 450 kHz, duty 49 to 51% |
| OUTP, OUTN | output | OUTP above OUTN by k·vs²/Idc, 0.269 V at full scale; 1 pF gate load, no DC load |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `snr_estimator.spice` joins them |
| `model/` | the Verilog-A model and its fitted cards, one a corner |
| `layout/` | the Magic Tcl script that draws divider_core, and the layout plot's generator |
| `benches/` | sign-off benches; `benches/blocks/` holds the block-level benches and their configuration, `benches/model/` the block runs of model_law |
| `scripts/` | measurement, fitting and sweep scripts (Tcl) |
| `signoff/` | the two sign-off configurations, their locked limits and the pending list |
| `sweeps/` | records of the sweeps and crossing runs, each naming its command |
| `records/` | the model's long records, each naming its command and card |
| `tests/` | tests of the scripts, their cases and the planted faults |
| `doc/` | datasheet, design review table, design notes and plots |
