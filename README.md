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

Every figure is from the schematic (no block is drawn yet), simulated by `signoff` with the
benches in `benches/`. RESULTS_TABLE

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
| OUTP, OUTN | output | OUTP above OUTN by k·vs²/Idc, about 0.38 V at full scale |

## Files

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `snr_estimator.spice` joins them |
| `benches/` | sign-off benches; `benches/blocks/` holds the block-level benches and their configuration |
| `scripts/` | measurement, fitting and sweep scripts (Tcl) |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the scripts and their cases |
| `doc/` | design review table and design notes |
