# SLOTA

SLOTA is one readout channel for a pixelated CZT gamma camera on SKY130: a charge-sensitive
amplifier (CSA) and a first-order CR-RC shaper. The CSA integrates the electrons collected on one
anode pixel, and the shaper turns its step into a negative-going pulse at about 5 mV/fC. The RANGE
pin selects a peaking time of 250 ns or 1 us at the same gain. The channel runs from 1.62 to 1.98 V
and from -20 to 85 C, and takes its bias from a 10 uA reference pushed into IREF.

```
                 +------------ Cf ------------+
                 +---- Mf stack (gate VGF) ---+                     Cd           Ri || Ci
  IN o---+---[M1 lvt]---folded cascode------ CORE ---[follower]---||---+--Rd---+---------------+
         |            (M4 sink, M6 source)     |                       |        |  (-)          |
      detector                                 +--- Mpz stack (gate VGP) X      +--[shaper amp]--+--o OUT
   1 pF, 1 nA leakage                                                              (+) V1R filtered
  IREF o--[bias_tree]--> cascode and source gates, If, VGF, VGP, V1R      RANGE o--[range_buf]--> switches
```

Electrons make IN fall and CORE rise by Q/Cf, and OUT falls from a baseline near V1R. Each block
is one hand-written SPICE subcircuit in `cells/`, and `cells/slota.spice` is the channel.

| Port | Kind | Use |
|---|---|---|
| IN | analog input | detector anode |
| OUT | analog output | shaper output, loaded by 2 pF |
| RANGE | CMOS input | 0 selects 250 ns, 1 selects 1 us |
| IREF | current input | 10 uA from the bench reference |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Results

This is a first cut. Every figure below comes from `signoff sim signoff/slota.toml BENCH --corner C`
on the schematic (no block is drawn yet), run on the committed sources, one bench at one corner.
The worst corner is the worst of tt, slow_cold, slow_hot, fast_cold and fast_hot.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| enc_250ns | at most 300 e rms | 217.5 e | 249.9 e, slow_hot | open: binds on the extracted core |
| enc_1us | at most 250 e rms | 247.2 e | 275.8 e, slow_hot | open: binds on the extracted core, missed on the schematic at slow_hot and fast_hot |
| tpeak_250ns | 175 to 350 ns | 252.0 ns | 194.4 ns, fast_cold; 321.7 ns, slow_hot | open: binds on the extracted core |
| tpeak_1us | 700 to 1400 ns | 997.9 ns | 747.7 ns, fast_cold; 1304.1 ns, slow_hot | open: binds on the extracted core |
| gain_typical | 4.5 to 5.5 mV/fC at tt | 5.110 mV/fC | | met |
| gain | 3.75 to 6.25 mV/fC | 5.110 mV/fC | 4.393, slow_cold; 5.847, fast_cold | met |
| linearity | at most 2% of full scale | 0.13% | 2.21%, fast_hot, 250 ns | open: missed at fast_hot |
| undershoot | at most 3% | 0.22% | 1.47%, fast_cold, 250 ns | met |
| undershoot_mismatch | at most 3%, 20 samples at tt | 1.03% | | met |
| csa_pm | at least 50 deg | 67.2 deg (0.5 pF) | 64.0 deg, slow_cold, 0.5 pF | open: binds on the extracted core |
| shaper_pm | at least 55 deg | 77.8 deg | 70.7 deg, fast_hot, 250 ns | met |
| startup | at most 500 us | 187.4 us | 439.7 us, slow_cold | met |
| power | at most 2 mW at tt | 1.016 mW | | met |
| range_switch_peak | at most 2%, 20 fC 20 us after a RANGE change | 0.19% | 0.19%, tt | met |
| range_switch_excursion | at most 200 mV after a RANGE change | 28.0 mV | 43.8 mV, fast_hot | met |
| model_peak | at most 5% | | | open: no model yet |

ENC is an untrimmed .noise estimate: the output noise integrated from 1 Hz to 1 GHz, divided by the
peak of a simulated 1 fC pulse. The rows that bind on the extracted core print their schematic
figures as `enc_schematic_e`, `tpeak_schematic_ns` and `pm_schematic_deg`, so they stay open until
the core is drawn and extracted. `signoff/pending` lists every open row and every part not built
yet, with its reason.

### Noise fractions of M4 and M6

`slota/sizing.py` sizes M1 from the detector capacitance and M4 and M6 from chosen fractions of
M1's ENC squared, with device data read from the kit at tt. The noise benches read the same
fractions back from ngspice's per-device noise summary (noise_fast and noise_slow at tt, schematic).

| Fraction | Chosen | Measured, 250 ns | Measured, 1 us |
|---|---|---|---|
| lambda_th, M4 (thermal) | 0.45 | 1.09 | 1.09 |
| lambda_f, M4 (flicker) | 0.50 at 1 us | 0.14 | 0.47 |
| lambda_th, M6 (thermal) | 0.18 (from M6's saturation voltage) | 0.35 | 0.35 |
| lambda_f, M6 (flicker) | 0.50 at most | 0.02 | 0.08 |

The thermal fraction is taken as gm/gm1: M4's 0.45 is chosen, and M6's 0.18 follows from sizing
M6 for its saturation voltage. With each device's own white noise from the kit in place of a
common gamma, the script predicts 1.08 for M4 and 0.19 for M6, against 1.09 and 0.35 from .noise.
M4's thermal share is therefore about twice the chosen one, and the next sizing pass should aim
at the kit-based figure.

### CSA window

The op bench prints the input device's source-gate voltage a, VGF, CORE and each margin of the CSA
window (signoff sim op, schematic). The top margin is node B less M5's saturation voltage, as
BSIM reports it, less CORE and a 40 fC step of 0.2 V.

| Corner | a (V) | VGF (V) | CORE (V) | VGF above 0.1 V (mV) | CORE low (mV) | CORE top (mV) | M4 (mV) | M6 (mV) | follower (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.550 | 0.725 | 1.284 | 625 | 703 | -89 | 64 | 149 | 447 |
| slow_cold | 0.719 | 0.215 | 0.937 | 115 | 414 | 137 | 81 | 134 | 104 |
| slow_hot | 0.554 | 0.575 | 1.114 | 475 | 455 | -149 | 44 | 163 | 297 |
| fast_cold | 0.530 | 0.902 | 1.473 | 802 | 956 | -60 | 80 | 136 | 619 |
| fast_hot | 0.364 | 1.271 | 1.648 | 1171 | 1001 | -341 | 40 | 115 | 814 |

The bottom of the window holds at slow_cold, and the top closes at fast_hot, where the
linearity row is missed.

## Set-up

```
make tran
make test
```

`make tran` builds a local Python environment in `.venv` on first use and reports peak, peaking
time and undershoot of a 20 fC pulse at tt, 1.8 V, 27 C in the 250 ns range. It takes
`CORNER=tt|ss|ff|sf|fs VDD=1.8 TEMP=27 RANGE=fast|slow Q=20f VIEW=schematic|extracted`.
`make noise` takes the same variables and prints ENC with each main group's share of the output
noise power. CORNER picks the kit's process corner with typical resistors and capacitors, while
signoff's corners move the passives as well. `VIEW=extracted` simulates
`build/extracted/csa_core.spice` (written by `signoff extract signoff/csa_core.toml csa_core`)
in place of the schematic core, and the first line of the output names the view that the
simulated netlist holds. Both targets measure with the post line of their bench in
`signoff/slota.toml`.

`make layout` draws the CSA core with `layout/csa_core.py` into `build/layout/csa_core.gds`, and
`make layout-png` renders it to `doc/csa_core_layout.png`. `make pex` builds the layout, runs
`signoff run signoff/csa_core.toml` (DRC, LVS, extraction and the core's phase margin), writes
`build/extracted/csa_core.spice` and then runs `make tran` and `make noise` with `VIEW=extracted`.
It stops at the first step that fails, and a sign-off verdict other than SIGNOFF PASS counts as a
failure.

`make crossings` runs each bench once at the crossings of the specification's ranges that the
locked corners leave out (`benches/crossings.toml`, outside CI) and writes the table to
`build/crossings/table.md`. `make test` runs the pytest suite and then `signoff run` on each
configuration in `signoff/`.

The project needs ngspice, Magic, Netgen, KLayout and OpenVAF, the SKY130 kit under `PDK_ROOT`,
and the sign-off command `signoff`, which judges every row of the specification over the corners
and a fixed-seed mismatch run. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `make model`, `make rate`, `make linearity` and `make datasheet` exit with an
error until those parts are built.

## Files

| Path | Contents |
|---|---|
| `cells/` | csa_core, bias_tree, cr_diff, shaper_amp, shaper_fb, range_buf and the channel |
| `benches/` | plain ngspice decks, one for each bench, with a shared fixture |
| `slota/` | sizing, ENC, pulse, loop, linearity and settling measurements, bench runner |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table and design notes |
| `tests/` | pytest tests of the measurement scripts, with their inputs in `tests/cases/` |
