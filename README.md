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

Every figure below is from the schematic, because no block is drawn yet. They come from one
`signoff run signoff/snr_estimator.toml` on 2026-12-23 (ending `SIGNOFF OPEN`), at the four locked
corners (tt: 1.8 V, 27 C; ss_cold: 1.62 V, 0 C; ss_hot: 1.62 V, 85 C; ff_cold: 1.98 V, 0 C, with
the passives at the corners' own extremes). k = 3.094e-6 A/V and a full scale of 0.387 V were
fitted at tt by `make fit-k`.

| Row | Figure | Limit | Worst | Where | Status |
|---|---|---|---|---|---|
| 1 | law_idc.error_db, Idc of 2 to 100 uA | at most 2 dB | 1.55 dB | ss_hot | met |
| 1 | law_vs.error_db, vs of 100 to 500 mV | at most 2 dB | 1.51 dB | ff_cold | met |
| stretch | law_1ua.error_db | at most 2 dB | 3.56 dB | ss_hot | missed (gates nothing) |
| 2 | divider_loop.pm_deg at 2 and 100 uA | at least 50 deg | 61.8 deg | ff_cold, 100 uA | met on the schematic; the extracted core is still to come |
| 3 | divider_ac.bw_khz | at least 50 kHz | 104 kHz | ss_hot | met on the schematic; the extracted core is still to come |
| 4 | squarer_ac.bw_mhz | at least 8 MHz | 16.4 MHz | ss_hot | met |
| 5 | offset.out_pct, mean plus 3 sigma of 30 samples | at most 6% | 88% (tt) | every corner | **unmet**; 16 of 120 samples do not settle |
| 6 | power.supply_uw | at most 600 uW | 250 uW | tt | met |
| 7 | model_law.diff_db | at most 1 dB | none | | **not built** |
| function | function.ratio_error_db at tt | at most 2 dB | 0.013 dB | tt | met |
| function | function.ratio_error_db | at most 2 dB | 0.043 dB | ff_cold | met |
| stability | tia_loop.pm_deg at 2 and 100 uA | at least 50 deg | 68.5 deg | ff_cold, 2 uA | met |
| start-up | startup.error_db | at most 1 dB | 0.28 dB | ss_hot | met |

Every unmet row and every part not yet built is listed with its reason in `signoff/pending`, which
CI prints. The supply current at tt, Idc = 10 uA and vs = 500 mV (power bench) is 22 uA in bias,
32 uA in ambient_tia (photocurrent excluded), 17 uA in squarer and 68 uA in divider_core. G1's
quad current flows from VDD through the divider's loads, so it counts in divider_core.

![law over the ambient current](doc/plots/law_idc.png)

![settling at 2 uA](doc/plots/settling.png)

The second plot is a transient of the whole circuit at tt with the chopper running: y settles to
k·vs²/Idc within about 8 us and the averaged output within about 50 us.

## Set-up and use

The project needs ngspice, Tcl with tcllib, GNU make and the sign-off command `signoff`, with the
sky130 PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which lists every unmet row with its measured figure.

| Step | Command |
|---|---|
| Set-up: packages | `apt-get install -y tcl tcllib make git rsync` |
| Set-up: checks the configuration | `make` |
| Main job: every row at every corner | `make signoff` |
| Tests: measurement tests, then the sign-off | `make test` |

Other targets:

| Target | Purpose |
|---|---|
| `make fit-k` | fits k and full scale to the ten row-1 points at tt and 27 C and writes `benches/constants.inc` |
| `make unit-test` | the Tcl tests of the measurement and fitting code |
| `make sweep-gilbert` | Gilbert port linearity at each corner |
| `make sweep-squarer` | squarer bandwidth at each corner, block level |
| `make sweep-tia`, `make sweep-divider` | loop phase margins at 2 and 100 uA at each corner |
| `make sweep-bias` | bias currents and references at each corner |
| `make sweep-offset` | chopped transients at zero amplitude over five mismatch seeds at tt |

A sweep writes what it printed to `sweeps/NAME.txt`, failures too.

## Ports

| Port | Direction | Level |
|---|---|---|
| VDD, VSS | supply | 1.8 V (1.62 to 1.98 V), 0 V |
| PD | input | photodiode cathode, held near VDD/18; Idc of 1 to 100 uA leaves the pin |
| VSP, VSN | input | 0.9 V common mode, vs of 0 to 500 mV peak differential |
| IREF | input | 10 uA into the pin |
| CHOP | input | 0 V and VDD, 450 kHz, 50% duty |
| OUTP, OUTN | output | OUTP above OUTN by k·vs²/Idc, 0.387 V at full scale; 1 pF gate load, no DC load |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `snr_estimator.spice` joins them |
| `benches/` | sign-off benches; `benches/blocks/` holds the block-level benches and their configuration |
| `scripts/` | measurement, fitting and sweep scripts (Tcl) |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the scripts and their cases |
| `doc/` | design review table and design notes |
