# SLOTA

SLOTA is one readout channel for a pixelated CZT gamma camera on SKY130: a charge-sensitive
amplifier (CSA) and a first-order CR-RC shaper. The CSA integrates the electrons collected on one
anode pixel, and the shaper turns its step into a negative-going pulse at about 5 mV/fC. The RANGE
pin selects a peaking time of 250 ns or 1 us at the same gain. The channel runs from 1.62 to 1.98 V
and from -20 to 85 C, and takes its bias from a 10 uA reference pushed into IREF. The CSA core is
drawn (`layout/csa_core.py`), and every channel bench simulates its extraction with the other
blocks as schematics. A Verilog-A model (`model/slota.va`) is fitted to block runs at each corner,
and the datasheet for integrators is [doc/datasheet.md](doc/datasheet.md).

```
                 +------------ Cf ------------+
                 +---- Mf stack (gate VGF) ---+                     Cd           Ri || Ci
  IN o---+---[M1 lvt]---folded cascode------ CORE ---[follower]---||---+--Rd---+---------------+
         |         (M4 + R4 sink, M6 source)   |                       |        |  (-)          |
      detector                                 +--- Mpz stack (gate VGP) X      +--[shaper amp]--+--Ro--+--o OUT
   1 pF, 1 nA leakage                                                              (+) V1R filtered      Co
  IREF o--[bias_tree]--> cascode and source gates, If, VGF, VGP, V1R      RANGE o--[range_buf]--> switches
  CAL o--[cal_inject, gated by CAL_EN]--Cinj--> IN          OUT --[baseline_holder, on with BLH]--> (-) input
```

Electrons make IN fall and CORE rise by Q/Cf, and OUT falls from a baseline near V1R. Each block
is one hand-written SPICE subcircuit in `cells/`, and `cells/slota.spice` is the channel.

| Port | Kind | Use |
|---|---|---|
| IN | analog input | detector anode |
| OUT | analog output | shaper output, loaded by 2 pF |
| RANGE | CMOS input | 0 selects 250 ns, 1 selects 1 us |
| BLH | CMOS input | 1 turns the baseline holder on, 0 gives the first release's channel |
| CAL | analog input | test-charge line, 0 to 0.4 V |
| CAL_EN | CMOS input | 1 connects the test-charge injector to CAL |
| IREF | current input | 10 uA from the bench reference |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Modes

With BLH high, the baseline holder (`cells/baseline_holder.spice`) holds the OUT baseline at the
reference line V1RF. It compares OUT with V1RF and feeds a slow correction current into the
shaper's summing node. Its gain is much larger while OUT is above V1RF than below it, so the
negative-going pulses barely move the correction. At power-up the hold node is parked at a
preset whose correction is about 0.3 uA out of the summing node, more than 3 nA of leakage needs
in either range, until V1RF has come up and a further 200 to 350 us have passed. OUT therefore
starts above V1RF and the holder settles in its fast direction. With BLH low the correction is
disconnected and the hold node is parked at the same preset, which gives the first release's
channel. Raising BLH later releases the holder at once: the preset's correction lifts OUT above
V1RF and the holder brings it down in its fast direction, within 3 to 16 us in the 250 ns range
and 47 to 80 us in the 1 us range at 0 and 3 nA, where OUT passes V1RF by a few millivolts that
the slow direction brings back (blh_raise_settle in the run below at tt, slow_cold and
slow_hot, and a scratch copy of its bench with a 400 us window at every corner on the tree of
commit aea4912, outside CI). The benches drive BLH through 1 kOhm.

The two ranges need slightly different corrections, because the amplifier's and the holder's
small offsets drive a current through Ri, which changes 4.4 times with RANGE. Each RANGE edge
therefore pulls the hold node down by 115 to 146 mV, a 0.5 uA sink switched on for the 4 to 6 us
that an RC of poly and MIM takes to follow RANGE, with the fast direction held off meanwhile.
The hold node lands below either range's target, and OUT settles on the new range's baseline
from the fast side.

The test charge enters IN through Cinj (`cells/cal_inject.spice`), 100 fF made of two MIM units of
Cf's size in series, so it tracks Cf. With CAL_EN high a transmission gate ties the injector to
CAL, and a falling step of V on CAL injects 100 fF times V with the sign of the detector's
electrons (a 0.2 V step stands for 20 fC). CAL stays between 0 and 0.4 V, and the benches drive it
from 50 Ohm with 5 ns edges. With CAL_EN low the injector is held at VSS, so a step on a CAL line
shared by several channels injects nothing into this one. The benches hold CAL_EN low except in
the calibration runs.

The detector leakage is the `leak` parameter of `benches/fixture.spice`, 1 nA with its shot noise
by default. The channel is specified from 0 to 3 nA, and the baseline bench runs 0, 1 and 3 nA
with the holder on.

## Results

Every row of the specification and every own row is met at every corner, and `signoff run` on
both configurations ends SIGNOFF PASS. The figures below come from the run of `signoff run
signoff/slota.toml` inside `.ci/run` on a fresh clone at commit eb6a25d with an empty HOME
(SIGNOFF PASS; 2830 s for the whole of CI, while the record runs shared the eight cores),
recorded in
`doc/records/signoff_slota.csv` by `make record-signoff`, which names 3d4aa23, the newest commit
with the same cells and decks. Against the run at 139682e only model_peak moved. In the recorded run the CSA core is simulated
from its extraction by Magic (capacitance only), the other blocks as schematics, and BLH is high
in every bench but blh_off. model_peak compares the Verilog-A model, with its holder and
injector, with that same netlist. The worst corner is the worst of tt, slow_cold, slow_hot,
fast_cold and fast_hot.

| Row | Limit | tt | Worst corner | View |
|---|---|---|---|---|
| enc_250ns | at most 300 e rms | 127.8 e | 142.2 e, fast_hot | extracted core |
| enc_1us | at most 250 e rms | 155.2 e | 166.9 e, slow_hot | extracted core |
| enc_1us_stretch | at most 200 e rms at tt | 155.2 e | | extracted core (stretch, gates nothing) |
| tpeak_250ns | 175 to 350 ns | 251.2 ns | 196.1 ns, fast_cold; 317.0 ns, slow_hot | extracted core |
| tpeak_1us | 700 to 1400 ns | 986.8 ns | 765.5 ns, fast_cold; 1246 ns, slow_hot | extracted core |
| gain_typical | 4.5 to 5.5 mV/fC at tt | 4.970 mV/fC | | extracted core |
| gain | 3.75 to 6.25 mV/fC | 4.970 mV/fC | 4.272, slow_cold; 5.660, fast_cold | extracted core |
| linearity | at most 2% of full scale | 0.10% (250 ns), 0.05% (1 us) | 0.76%, fast_hot, 1 us | extracted core |
| undershoot | at most 3% | 0.35% (250 ns), 0.16% (1 us) | 0.85%, fast_cold, 250 ns | extracted core |
| undershoot_mismatch | at most 3%, 20 samples at tt | | 0.54%, sample 6, 250 ns | extracted core |
| csa_pm | at least 50 deg | 74.6 deg (0.5 pF) | 66.2 deg, slow_cold, 0.5 pF | extracted core |
| shaper_pm | at least 55 deg | 100.7 deg (250 ns), 79.7 deg (1 us) | 68.3 deg, fast_hot, 1 us | schematic |
| startup | at most 500 us, 250 ns range, OUT within 5 mV | 283.9 us | 440.2 us, slow_hot | extracted core |
| startup_1us | at most 500 us, 1 us range, slow corners, OUT within 5 mV | | 424.7 us, slow_cold; 448.4 us, slow_hot | extracted core |
| startup_leak | at most 500 us, 1 us range, 0 and 3 nA, OUT within 5 mV | 289.9 us (0 nA), 284.6 us (3 nA) | 451.6 us, slow_hot, 0 nA; 441.9 us, slow_hot, 3 nA | extracted core |
| power | at most 2 mW at tt | 1.211 mW | | extracted core |
| model_peak | at most 5% | 0.20% (250 ns), 0.67% (1 us) | 0.75%, fast_hot, 250 ns | model against extracted core |
| range_switch_peak | at most 2%, 20 fC 20 us after a RANGE change | 0.050% | 0.115%, slow_hot | extracted core |
| range_switch_excursion | at most 200 mV after a RANGE change | 22.5 mV | 29.8 mV, fast_hot | extracted core |
| range_switch_settle | at most 200 us to stay within 1 mV of the new range's operating point, 1 nA | 69.8 us (to 1 us), 11.9 us (to 250 ns) | 83.1 us, slow_cold, to 1 us; 17.5 us, slow_hot, to 250 ns | extracted core |
| range_switch_settle_leak | the same at 0 and 3 nA, tt, slow_cold, slow_hot | 69.6 us (0 nA), 70.0 us (3 nA), to 1 us | 96.6 us, slow_cold, 3 nA, to 1 us; 17.6 us, slow_hot, 3 nA, to 250 ns | extracted core |
| blh_raise_settle | at most 200 us after BLH is raised, both ranges, 0 and 3 nA, tt, slow_cold, slow_hot | 11.1 us (250 ns), 71.3 us (1 us), 0 nA; 6.2 us, 66.3 us, 3 nA | 79.7 us, slow_cold, 1 us, 3 nA | extracted core |
| m4_thermal_250ns, m4_thermal_1us | at most 0.5 at tt | 0.396, 0.396 | | extracted core |
| m4_flicker_250ns, m4_flicker_1us | at most 0.5 at tt | 0.068, 0.229 | | extracted core |
| leak_peak | at most 2%, 20 fC at 0 and 3 nA against 1 nA | 0.19% (250 ns), 0.51% (1 us) | 1.89%, slow_cold, 1 us | extracted core |
| baseline_leak | at most 1 mV over 0, 1 and 3 nA | 0.007 mV (250 ns), 0.006 mV (1 us) | 0.021 mV, fast_hot, 250 ns | extracted core |
| baseline_mismatch | sigma at most 1 mV, 20 samples at tt | 0.49 mV | | extracted core |
| blh_pm | at least 60 deg | 84.9 deg (250 ns), 78.1 deg (1 us) | 73.2 deg, fast_cold, 1 us | schematic holder |
| blh_burst | at most 1 mV in a 100 kcps train of 4.85 fC | 0.121 mV | 0.214 mV, fast_hot | extracted core |
| blh_noise_share_250ns, blh_noise_share_1us | at most 3% at tt | 2.10%, 2.91% | | extracted core |
| blh_off_gain | 4.5 to 5.5 mV/fC at tt, BLH low | 4.996 mV/fC | | extracted core |
| blh_off_tpeak_250ns | 175 to 350 ns at tt, BLH low | 249.2 ns | | extracted core |
| blh_off_tpeak_1us | 700 to 1400 ns at tt, BLH low | 977.7 ns | | extracted core |
| cal_ratio_typical | 0.99 to 1.01 at tt | 0.994 | | extracted core |
| cal_ratio | 0.84 to 1.16 | 0.994 | 0.867, fast_cold; 1.133, slow_cold | extracted core |
| cal_match | sigma/mean at most 0.005, 20 samples at tt | 0.00032 | | extracted core |
| cal_isolation | at most 0.2% of a 20 fC peak, CAL_EN low | 0.0000006% | 0.000003%, fast_hot | extracted core |

blh_burst runs at tt, slow_hot and fast_hot only, the two corners with the largest shift beside
tt in the second release, to keep CI under 30 minutes. The range_settle bench also prints the
shaper amplifier's offset (sum_offset_mv) at the new range's operating point, so that CI shows it
at every corner: -0.047 to -0.074 mV in that run.

The shaper amplifier's mirror now runs at M6's length and current density, which takes the
amplifier's systematic input offset (SUM less V1RF) from 3.3 to 6.2 mV down to -0.05 to
-0.07 mV at every corner (`signoff sim signoff/slota.toml op --schematic` at each corner,
before and after). It cost 0.5 e at 250 ns at tt and raised the worst shaper_pm from 66.5 to
68.3 deg. Against the first release (123.1 e and 151.8 e at tt, 138.0 e and 166.9 e at the worst
corner), the holder, the injector and the trim cost 4.7 e at 250 ns and 3.4 e at 1 us at tt. The
holder holds OUT at V1RF with a mean offset of -1.43 mV and 0.49 mV rms over the 20 samples,
while OUT itself still spreads by 3.51 mV rms with V1RF, which a tile shares among its channels.
The holder's loop crosses unity gain between 3.3 kHz (fast_hot, 250 ns) and 31 kHz (fast_cold,
1 us), read from the blh_loop runs of the same CI run. The model now carries the holder and the
injector, and its 20 fC peak lies within 0.03 to 0.75% of the channel's at every corner in
that run (2.38% at tt in the 1 us range before).

After a RANGE change with BLH high, OUT comes back within 1 mV of the new range's operating
point within 41 to 97 us from 250 ns to 1 us and within 9 to 18 us from 1 us to 250 ns, at 0, 1
and 3 nA (range_switch_settle and range_switch_settle_leak above; the second release took up to
696 us). The change from 250 ns to 1 us is set by the holder's fast direction overshooting by
a few millivolts at OUT, which its slow direction brings back. A scratch run of the settling
bench over 20 mismatch samples at tt gave 64.1 to 76.7 us from 250 ns to 1 us. The same run
caught the four planted circuit slips (`tests/faults/`): a third Ci unit lowers the gain, the Rd
switch driven by the wrong phases of RANGE stretches the 250 ns peaking time, the holder's
transconductor with its inputs swapped moves the OUT baseline with the leakage (baseline_leak),
and a hold-off pull-up driven by the wrong delayed phase keeps the fast direction off in the
1 us range, so OUT never settles after a change to 1 us (range_switch_settle). The drawn core's
own configuration catches its layout slip, a missing Mpz column, in LVS. The slip that the
review proposed, the range-edge delay shorted so that no step comes, is not caught by
range_switch_settle, and no other row was run on it: with the offset trimmed, the holder settles
a change without the step within 108 us at every corner, and the step is there for mismatch
(see the design notes).

ENC is an untrimmed .noise estimate: the output noise integrated from 1 Hz to 1 GHz, divided by the
peak of a simulated 1 fC pulse. The drawn core alone passes `signoff run signoff/csa_core.toml`:
Magic and KLayout DRC clean, netgen LVS match, 10945 um2, 1152 fF of wiring, and core_pm
66.2 deg at slow_cold with 0.5 pF (in the same CI run). `signoff/pending` lists what is still
open.

At the crossings that the locked corners leave out (`make crossings` at 3f815db, before the holder
and the injector: ff at 1.62 V and 85 C, ss with low passives at -20 C, ff with high passives at
85 C) every row held. The closest were the 1 us peaking time at ss with low passives (715.6 ns
against 700 ns) and the 1 us ENC at ff with high passives (185.2 e). The crossings have not been
run with the holder.

### Where the noise is

The noise benches print each group's share of the output noise power (signoff run at 2f22c42, tt;
the run at 7bf7967 gives the holder 2.1% and 2.9%).

| Group | 250 ns | 1 us |
|---|---|---|
| reset stack Mf | 19.9% | 34.4% |
| M1 | 20.2% | 6.4% |
| detector leakage, 1 nA | 11.9% | 33.0% |
| shaper amplifier | 10.7% | 3.3% |
| Rd | 10.6% | 7.1% |
| Ri | 9.9% | 6.3% |
| M4 with its resistors | 5.7% | 1.2% |
| bias tree | 2.6% | 2.8% |
| follower | 2.6% | 0.8% |
| baseline holder | 2.2% | 2.8% |
| M6 | 2.2% | 0.4% |
| pole-zero stack Mpz | 0.5% | 0.9% |
| test-charge injector | 0.0% | 0.0% |
| other (switches, output pole) | 1.0% | 0.6% |

The holder's share is mostly its 1 MOhm resistor and its transconductor's input pair, whose
noise the loop puts on OUT up to its unity-gain frequency. The bias tree's share grows toward
the fast corners, to 3.4% (250 ns) and 4.1% (1 us) at fast_hot, where the rest of the channel is
quieter.

### Noise fractions of M4 and M6

`slota/sizing.py` matches M1 to the detector capacitance and then sizes M4, a current source
degenerated by res_high_po, so that its thermal and flicker noise are chosen fractions of M1's,
with each device's white and flicker noise taken from the kit. The noise benches read the
fractions back from ngspice's per-device summary (same run, extracted core).

| Fraction | Chosen | Measured, 250 ns, tt | Measured, 1 us, tt |
|---|---|---|---|
| lambda_th, M4 with its resistors | 0.45 | 0.396 | 0.396 |
| lambda_f, M4 | 0.5 at 1 us | 0.066 | 0.217 |
| lambda_th, M6 | | 0.167 | 0.168 |
| lambda_f, M6 | 0.5 at most | 0.008 | 0.035 |

The script gives M4 192/1.15 um with 858 Ohm at tt for 0.45 and 0.5. The core takes 240/1.5 um
and 1.1 kOhm, so that the thermal fraction stays under 0.5 at fast_hot (0.48 there, same run).

### CSA window

The op bench prints the input device's source-gate voltage a, VGF, CORE and each margin of the CSA
window (`signoff sim signoff/slota.toml op --schematic`, schematic core, since it reads device
parameters by name). The top margin is node B less M5's saturation voltage, as BSIM reports it,
less CORE and a 40 fC step of 0.2 V, and reads pessimistic: linearity is 0.77% where it is
-215 mV.

| Corner | a (V) | VGF (V) | CORE (V) | l (mV) | VGF above 0.1 V (mV) | CORE low (mV) | CORE top (mV) | M4 (mV) | M6 (mV) | follower (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.545 | 0.770 | 1.300 | 44.9 | 670 | 678 | 19 | 114 | 129 | 461 |
| slow_cold | 0.716 | 0.248 | 0.952 | 48.3 | 148 | 384 | 228 | 52 | 116 | 116 |
| slow_hot | 0.550 | 0.609 | 1.130 | 60.1 | 509 | 431 | -27 | 103 | 141 | 311 |
| fast_cold | 0.526 | 0.957 | 1.488 | 33.7 | 857 | 933 | 41 | 129 | 117 | 632 |
| fast_hot | 0.359 | 1.328 | 1.665 | 44.1 | 1228 | 981 | -215 | 182 | 133 | 829 |

### Bias tree branches

One reference feeds wide-swing cascoded outputs, one a branch. At tt every branch moves by less
than 0.7% from 1.62 to 1.98 V (`signoff sim signoff/slota.toml op --schematic --at
vdd=1.62,1.8,1.98`). The follower's own sink in the core is a plain mirror and moves 2.6%.

| Branch | 1.62 V (uA) | 1.98 V (uA) |
|---|---|---|
| PMOS master | 9.034 | 9.040 |
| VBP5 diode | 9.038 | 9.043 |
| VBP6 diode (M6 replica) | 9.032 | 9.039 |
| M1R replica stage | 43.05 | 43.05 |
| M4 replica | 36.15 | 36.30 |
| VBN3 diode | 8.984 | 9.043 |
| shaper bias | 9.041 | 9.067 |
| If reference | 1.443 | 1.447 |
| VGF and VGP buffer tails | 8.605 | 8.563 |
| follower sink line | 9.034 | 9.062 |

The branches run from the 10 uA reference less the bench's 1 MOhm, about 9 uA.

## Model

`model/slota.va` is a continuous-time Verilog-A model for OpenVAF, written with ddt() and plain
algebra only. The detector's current into IN is integrated on Cf with the reset's decay
(tau_reset), then passes the loop's rise (tau_rise, with a share `tail` that settles with
tau_tail) and a soft limit at the top of the CSA window (knee vtop, sharpness `knee`). The
follower's step and the pole-zero's copy of the reset current, which arrives through its own lag
(tau_copy) and leaves a share `residue` of the decay, drive the differentiator tau_d. The shaper
amplifier turns the differentiator's current into OUT through ri with the poles tau_i and
tau_o, and RANGE picks the 250 ns or the 1 us set, including the follower's gain and the
pole-zero, which the differentiator's load changes. With BLH high the holder integrates on its
hold node (ch) a fast direction, exponential in the transconductor's output up to its cap,
against the slow direction's constant sink, and returns g_hold times the hold voltage into SUM.
The fast direction follows OUT down at once and comes back at a limited rate (depth, rate), as
the transconductor's output does. With BLH low the correction is cut and the hold node parked at
PG's level. With CAL_EN high a step on CAL reaches IN through cinj. The model's pins are the
channel's plus CORE and the hold node, and the card wraps it in the channel's subcircuit, so it
drops into the same fixture as the transistors. RANGE's one-way step on the hold node and the
holder's start-up timer are not modelled: after power-up the model starts with its holder
settled.

`slota/model.py` fits it at one corner from block runs through the kit's corner and the
channel's netlist:

| Block run | Sets |
|---|---|
| CSA (extracted core) on its bias tree, with the injector on IN, driving the differentiator in one range into a held SUM; 20 fC, then 30 and 45 fC | gain, decay, rise, knee from the two large pulses, and the range's follower gain, pole-zero and tau_d from the current into SUM |
| the shaper amplifier with the holder on, driven with that current | ri, tau_i, tau_o |
| the shaper and holder at rest, BLH low and high | OUT's baseline, the park level |
| the holder alone, hold node held, OUT swept and then stepped 0.2 V down for 3 us | the holder's current curve and its recovery, ch, g_hold |
| the injector with IN held | cinj |

The model bench in `signoff/slota.toml` runs this fit in the row's range, compiles the model
and runs the model and the channel with 20 fC, and in the 1 us range also with 40 fC, where it
prints OUT's largest move above its baseline, which the holder's recovery sets, for the model
and the transistors (a figure that no row judges). `make linearity` runs the model bench at
every corner and records the comparison in `doc/records/model_compare.csv`:

| Corner | 250 ns: channel, model (mV) | error | 1 us: channel, model (mV) | error | 1 us recovery move: channel, model (mV) |
|---|---|---|---|---|---|
| tt | 99.40, 99.21 | 0.20% | 101.67, 102.36 | 0.68% | 0.324, 0.286 |
| slow_cold | 85.45, 85.30 | 0.18% | 88.80, 89.06 | 0.29% | 0.209, 0.229 |
| slow_hot | 87.30, 87.03 | 0.31% | 90.12, 90.47 | 0.38% | 0.155, 0.150 |
| fast_cold | 113.20, 112.90 | 0.27% | 114.89, 115.45 | 0.49% | 0.611, 0.744 |
| fast_hot | 112.12, 111.28 | 0.75% | 114.78, 114.81 | 0.03% | 0.384, 0.257 |

The table comes from `make linearity` at 1771ee3 (run with `-j 4`). The model's 20 fC peak lies
within 0.75% of the channel's at every corner (2.29% at fast_cold in the first release, 3.26%
with the holder in the channel and none in the model), and its peaking time within 2 to 13 ns.
The holder's recovery move comes out within 10% at tt, slow_cold and slow_hot, 22% high at
fast_cold and 33% low at fast_hot; the design notes say what the model leaves out.

`make model` fits and compiles at `CORNER` (a sign-off corner or a process), with `VDD` and `TEMP`
overriding it when given, and prints each parameter with the view of the block run that set it.

On the model, `make linearity` (at 1771ee3, 48 charges from 0.1 to 45 fC at every corner) gives
an INL of 0.05 to 0.12% at four corners, against the transistors' 0.01 to 0.32%. At fast_hot the
model reads 1.33% (250 ns) and 1.31% (1 us) against the transistors' 0.75% and 0.76%, as with the
first release's knee: fitting the knee from two large pulses matched CORE's peaks but not what
reaches SUM, and the design notes have the cause. `make rate` (at 4338604, the model fitted at tt, 2000 seeded arrivals of
4.83 fC a rate, BLH high and low) loses 0.70% of the pulses to pile-up at 10 kcps and 8.4%
(BLH high) to 8.6% (low) at 100 kcps in the 250 ns range, and 3.3% and 32 to 33% in the 1 us
range. At 100 kcps the baseline before a quiet arrival sits 0.22 mV (250 ns) and 0.30 mV (1 us)
above the quiet baseline with BLH high, against 0.002 and -0.014 mV with BLH low, since the
holder's slow direction runs while the pulses hold OUT down; at 1 Mcps in the 250 ns range that
reaches 5.9 mV and the resolved peaks sit 15% low. One of the 20 runs stepped over pulses at its
first step and was repeated at half of it. `make leakage` (at 8ca4b9e, 0 to 20 nA at every
corner) holds the 20 fC peak within 2% of its 1 nA value with BLH high up to 10 nA or more at
tt, slow_cold, slow_hot and fast_cold, and up to 3 nA at fast_hot, where it falls 6.4% at
5 nA and 35% at 10 nA and the CSA stops at 20 nA. With BLH low the baseline moves by 1.9 to
2.5 mV per nA (250 ns) and 8.0 to 10.6 mV per nA (1 us); with BLH high it stays within 0.06 mV
up to 10 nA but at slow_cold, where the holder's correction runs out between 7 and 10 nA.
`make supply` (at 4288422) gives VDD to OUT at 18.8 to 21.0 dB at its peak and 0.29 to
0.32 dB at 100 Hz with BLH high or low, and white VDD noise of 2.9 nV/sqrt(Hz) (250 ns) and
7.2 nV/sqrt(Hz) (1 us) adds 10% to the ENC at fast_cold, the lowest corner. `make overload`
(at 4288422) brings OUT back within 1 mV in 6 to 36 us after 400 fC and 20 to 138 us after
2 pC. `make enc-cdet` (at 4c3d50f, extracted core, tt) gives 112.9 to 181.5 e at 250 ns and
148.0 to 178.2 e at 1 us for detectors from 0.5 to 3 pF. The datasheet tabulates all of them.

## Set-up

```
make tran
make test
make datasheet
```

`make tran` builds a local Python environment in `.venv` on first use and reports peak, peaking
time and undershoot of a 20 fC pulse at tt, 1.8 V, 27 C in the 250 ns range. It takes
`CORNER=tt|ss|ff|sf|fs VDD=1.8 TEMP=27 RANGE=fast|slow Q=20f VIEW=schematic|extracted`.
`make noise` takes the same variables and prints ENC with each main group's share of the output
noise power. Both refuse a VDD outside 1.62 to 1.98 V or a temperature outside -20 to 85 C, where
the channel is specified, unless `ALLOW_OUTSIDE=1` is given (`--outside-range` of `slota.bench`).
Both also take the channel's modes: `BLH=0|1` (default 1), `LEAK=1n` for the detector leakage
and `CDET=1p` for the detector capacitance. A LEAK outside 0 to 10 nA or a CDET outside 0.5 to
2 pF, where the CSA loop is shown stable, is refused unless `ALLOW_OUTSIDE=1` is given, and a
garbled or negative value is always refused. `make tran CAL=0.2` replaces the detector charge
with a falling CAL step of that many volts (above 0 and up to 0.4 V) with CAL_EN high, and the
pulse is measured against the nominal 100 fF times the step. CAL cannot be combined with an
explicit Q, and `make noise` does not take it. The first line of the output lists the modes that
were simulated.
CORNER picks the kit's process corner with typical resistors and capacitors, while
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
`build/crossings/table.md`. `make test` runs the pytest suite, builds the layout and then runs
`signoff run` on each configuration in `signoff/`. With eight cores this takes about 27 minutes.

The records behind the datasheet are make targets too long for CI. The benches that only records
use (leakage, supply_rejection, overload) live in `benches/records.toml`, which includes
`signoff/slota.toml` and which CI never runs. Each writes a CSV in
`doc/records/` whose first line names the target, the commit and the date, and most draw a plot
in `doc/`.

| Target | Record | What it runs |
|---|---|---|
| `make model` | build/model/CORNER/ | the fit above, at one corner |
| `make rate` | rate.csv, rate.png | seeded Poisson arrivals of the 140 keV line on the model fitted at CORNER, BLH high and low |
| `make linearity` | linearity.csv, linearity_summary.csv, model_fit.csv, model_compare.csv, linearity.png | the model from 0.1 to 45 fC at every corner, beside the transistors' linearity bench, and the model bench at every corner |
| `make leakage` | leakage.csv, leakage.png | the 20 fC pulse from 0 to 20 nA of leakage at every corner, both ranges, BLH high and low |
| `make supply` | supply.csv, supply_summary.csv, supply.png | VDD to OUT from 100 Hz to 100 MHz at every corner, both ranges, BLH high and low, and the VDD noise that adds 10% to the ENC |
| `make overload` | overload.csv, overload.png | 400 fC and 2 pC at tt, slow_cold and fast_hot, both ranges, BLH high: the time for OUT to come back within 1 mV |
| `make enc-cdet` | enc_cdet.csv, enc_cdet.png | .noise on the extracted core at tt, detector from 0.5 to 3 pF |
| `make pulses` | pulse.csv, pulse.png | the 20 fC pulse in both ranges at tt, slow_hot and fast_cold |
| `make record-signoff` | signoff_slota.csv | copies the figures of the last whole `signoff run signoff/slota.toml` |

`make datasheet` writes `doc/datasheet.md` from the committed records alone and fails on any
record or plot that is missing.

The project needs ngspice, Magic, Netgen, KLayout and OpenVAF, the SKY130 kit under `PDK_ROOT`,
and the sign-off command `signoff`, which judges every row of the specification over the corners
and a fixed-seed mismatch run. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

## Files

| Path | Contents |
|---|---|
| `cells/` | csa_core, bias_tree, cr_diff, shaper_amp, shaper_fb, range_buf, baseline_holder, cal_inject and the channel |
| `benches/` | plain ngspice decks, one for each bench, with a shared fixture |
| `layout/` | the klayout.db script that draws csa_core, and the script that plots it |
| `model/` | the Verilog-A model |
| `slota/` | sizing, ENC and noise shares, pulse, loop, linearity, settling and RANGE-switch measurements, OUT baseline and 20 fC peak over 0, 1 and 3 nA of leakage, OUT baseline through a pulse train, settling after a RANGE change against the new range's operating point, test-charge to detector-charge ratios and CAL_EN isolation, bench runner, crossings table, model fit and bench, rate and linearity records, datasheet |
| `signoff/` | the channel's and the drawn core's sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, records and plots, design review table, design notes |
| `tests/` | pytest tests of the measurement scripts and the fit, their inputs in `tests/cases/`, and the planted faults (four circuit slips and one layout slip) in `tests/faults/` |
