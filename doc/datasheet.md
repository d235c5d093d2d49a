# SHIRA datasheet

SHIRA is the 1.5-bit front-end stage of a 10-bit, 20 MS/s pipeline ADC on IHP SG13G2 at a 1.2 V core
supply. It samples a 1.0 Vpp differential input with bootstrapped NMOS switches, decides D in {-1, 0,
+1} with two dynamic latch comparators at +-Vref/4, and amplifies the residue 2 Vin - D Vref (Vref =
0.5 V differential) with a flip-around switched-capacitor MDAC (Cs = Cf = 0.5 pF cap_cmim a side). The
MDAC's folded-cascode OTA is gain-boosted, with an auxiliary amplifier on each of its four cascodes, and
has a switched-capacitor common-mode feedback. The residue needs no gain calibration in the back-end.

The IP is the subcircuit `shira_stage` (`cells/shira_stage.spice`). The OTA with its boosters and the
CMFB are drawn (`layout/ota_core.py`), and every other block is a hand-written schematic.

## Ports

| port | direction | function |
|---|---|---|
| vinp, vinn | input | differential input, common mode vcm, +-0.25 V a side at full scale |
| vrefp, vrefn, vcm | input | references (vcm = vdd/2, vrefp and vrefn = vcm +- 0.25 V) |
| ibias | input | 20 uA bias current into a diode in `shira_bias` |
| p1, p1e, p2 | input | clock phases (see Timing) |
| voutp, voutn | output | differential residue, common mode vcm, +-0.25 V a side |
| dhi, dlo | output | decisions as a thermometer code (dhi = Vin > +Vref/4, dlo = Vin > -Vref/4), code = dhi + dlo = D + 1 |
| vdd, vss | supply | core supply and ground |

## Supplies and operating range

| item | value |
|---|---|
| vdd | 1.2 V nominal, 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| full scale | 1.0 Vpp differential |
| Vref (vrefp - vrefn) | 0.5 V |
| ibias | 20 uA |
| power from vdd at 20 MS/s | 1.639 mW typical, 1.409 mW slow, 1.425 mW slow_hot, 1.875 mW fast |

The benches drive each reference through 50 ohm with 20 pF of decoupling, and each phase through 50
ohm with 100 ps edges. The power figures are from the residue bench (vdd alone, over the 26 sweep
conversions, CI run of 11eb994) and exclude the references and the bias current. Only the typical
figure is a row.

## Timing

The conversion period is 50 ns (20 MS/s). The phases come from outside the IP with 1 ns of
non-overlap both ways.

| signal | high | function |
|---|---|---|
| p1 | 0 to 24 ns | the input switches track Vin onto Cs and Cf, the outputs are tied to vcm, the comparators' SC networks track Vin -+ Vref/4 |
| p1e | 0 to 23.5 ns | top plates to vcmi. Its falling edge at 23.5 ns is the sampling instant |
| p2 | 25 to 49 ns | Cf across the OTA, Cs to vrefp, vcm or vrefn by D. The residue is valid at the end of p2 |

- The residue is read at 48.4 ns of the conversion, 0.1 ns before the next stage's top plates open
  (its p2e falls at 48.5 ns). Every residue figure below is taken at this instant.
- The comparators are clocked from the top-plate switches' gate drive, inverted, so they decide just
  after p1e falls. dhi and dlo are valid from 1 ns after p1e falls until the next fall of p1e, and D
  must reach the DAC switch gates within the 1 ns before p2 rises.
- The comparator block bench gives, at the four sign-off corners on the schematic, 245 to 591 ps from
  the comparator clock's rise to the comparator's output and 317 to 767 ps to the dhi and dlo pins
  (runs of `benches/blocks.toml`, recorded in `doc/crossings.md`, not CI).

## Figures

Each row of `signoff/shira.limits.toml` and `signoff/ota.limits.toml`, with its limit and its worst
value at each corner. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs
passives), slow_hot (ss, 1.08 V, 85 C, wcs) and fast (ff, 1.32 V, -40 C, bcs).

Every row comes from the CI run of 11eb994 (clean clone, 8 cores, `signoff run signoff/shira.toml`
and `signoff run signoff/ota.toml`, their `spec/values.csv`), which ended without an error and with
`SIGNOFF PASS` for both. The transistor rows' netlist is the drawn OTA core (the OTA with its four boosters, and
the CMFB) extracted from its layout, with capacitance and the fingers of each transistor merged, and
every other block from its schematic with estimated wire loads ("core extracted" below, "schematic" in
signoff's own tables). `ota_alone_gain` is the drawn core alone in the same loop bench ("layout"). The
held-sample SFDR row, which the specification asks on the schematic, was run with the extracted core
too. Mismatch rows give the worst of 40 fixed-seed samples at slow. The model rows come from the
real-number model, whose parameters the `model` bench takes from block simulations of the same
netlist at each corner; the logic rows from Icarus, the flow rows from the stock OpenROAD flow.

| row | limit | typical | slow | slow_hot | fast | unit | source |
|---|---|---|---|---|---|---|---|
| residue_error | <= 1.0 | 0.094 | 0.181 | 0.089 | 0.164 | mV | core extracted |
| function_typical | <= 0 | 0 |  |  |  | points | core extracted |
| function | <= 0 | 0 | 0 | 0 | 0 | points | core extracted |
| power | <= 4.0 | 1.639 |  |  |  | mW | core extracted |
| startup | <= 20 | 3 | 4 | 3 | 3 | cycles | core extracted |
| ota_gain | >= 78 | 86.20 | 90.17 | 81.61 | 91.76 | dB | core extracted |
| loop_pm | >= 60 | 78.62 | 78.73 | 79.44 | 76.61 | deg | core extracted |
| boost_pm | >= 45 | 54.41 | 50.38 | 59.15 | 47.18 | deg | core extracted |
| cm_pm | >= 45 | 88.36 | 90.38 | 85.93 | 89.17 | deg | core extracted |
| boost_speed | >= 1.0 | 1.177 | 1.190 | 1.182 | 1.134 | ratio | core extracted |
| ota_gain_slow_stretch (stretch) | >= 85 |  | 90.17 | 81.61, unmet |  | dB | core extracted |
| threshold_offset | <= 60 |  | 31 |  |  | mV | core extracted |
| residue_range | <= 500 |  | 310.4 |  |  | mV | core extracted |
| sfdr | >= 66 | 91.37 | 82.44 | 85.34 | 96.53 | dB | core extracted |
| model_agreement | <= 0.3 | 0.032 |  |  |  | mV | model against transistors |
| model_sndr | >= 58 | 60.29 | 60.78 | 60.09 | 60.43 | dB | model |
| model_sndr_stretch (stretch) | >= 60 | 60.29 | 60.78 | 60.09 | 60.43 | dB | model |
| logic_bench | <= 0 | 0 |  |  |  | failures | model and RTL |
| logic_reset | <= 0 | 0 |  |  |  | outputs | RTL |
| flow_period | <= 50 | 50 (20 MHz) |  |  |  | ns | routed logic |
| flow_setup | >= 0 | 23.66 |  |  |  | ns | routed logic |
| flow_hold | >= 0 | 0.19 |  |  |  | ns | routed logic |
| flow_violations | <= 0 | 0 |  |  |  | violations | routed logic |
| ota_alone_gain | >= 78 | 86.20 | 90.17 | 81.61 | 91.76 | dB | layout |

Notes on the table:
- The SNDR is taken over 4096 coherent samples of a 9.37988 MHz full-scale tone with an ideal 9-bit
  back-end and the correction RTL.
- model_agreement is the worst of the 13 sweep points at the read instant. At 28, 31 and 35 ns of the
  conversion the model misses the transistors by 145, 12.3 and 0.43 mV (an ideal model by 221, 21.3
  and 0.99 mV): at the start of p2 the next stage's held sample pulls the output toward the previous
  residue, and the model starts from 0.
- logic_bench checked 18,369 samples. The flow row's slacks are the worst of its slow and fast
  corners with a 5% derate, and the routed logic has 2313.4 um2 of cells. The flow ran at 20 MHz, the
  50 ns period of `flow/constraint.sdc`.
- ota_alone_gain and ota_gain are equal because both run `benches/loop.sp` on the same merged
  extraction of the drawn core.

Other figures of the same run (core extracted, not rows): overload_error_mv 0.014, 0.075, 0.029 and
0.014 mV at typical, slow, slow_hot and fast; stress_v of the bootstrapped switches 1.298, 1.191,
1.181 and 1.416 V; OTA unity-gain frequency in the loop 303.6, 358.3, 240.7 and 406.4 MHz.

## Model parameters

The real-number model takes these from block simulations at each corner (CI run of 11eb994). The
sampled noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its
devices are silent in transient.

| parameter | typical | slow | slow_hot | fast | unit |
|---|---|---|---|---|---|
| eps (gain error) | 1.626e-4 | 1.036e-4 | 2.552e-4 | 0.966e-4 | |
| tau | 1.398 | 1.569 | 1.825 | 1.016 | ns |
| sr | 0.1876 | 0.1829 | 0.1540 | 0.2296 | V/ns |
| off_hi | -9.5 | +3.5 | -4.5 | -7.5 | mV |
| off_lo | +11.5 | -2.5 | +9.5 | +13.5 | mV |
| v_os | 0.019 | 0.057 | 0.016 | 0.030 | mV |
| sampled noise (`.noise` estimate) | 389.2 | 320.4 | 416.1 | 367.3 | uV rms |
| sfdr_db of the model run | 84.42 | 84.34 | 83.17 | 83.97 | dB |
| enob of the model run | 9.72 | 9.80 | 9.69 | 9.75 | bits |

At typical the noise is 181.1 uV rms from the sampling network and 344.6 uV from the amplify phase.

## Unmet and open

- ota_gain_slow_stretch (a stretch row, it gates nothing) is unmet at slow_hot: 81.61 dB against 85.
- ota_gain is met at the four sign-off corners but not at the range crossing ff, 1.08 V, 85 C with bcs
  passives: 76.47 dB against 78 on the schematic (`make crossings`, `doc/crossings.md`).
- The bootstrapped switches' device stress exceeds vdd at clock edges, with stress_v at 1.416 V at
  fast (vdd 1.32 V). It is not fixed and not shown harmless.
- CI exceeds its budget of 12,000 core-seconds. The CI run of 11eb994 took 14,248 (2388 s of wall
  time on 8 cores), of which the 40 mismatch samples took 6,835.

These items stand in `signoff/pending`.

## Plots

Each plot below was made from the CI run of 11eb994 by

    python3 doc/plots/plots.py CLONE/build/signoff/shira doc/ --run "CI run of 11eb994"

where CLONE is the clean clone that CI ran in. The generator reads the benches' logs with the readers of the post
scripts in `benches/post/`, and it needs matplotlib.

![Residue at typical](residue_typical.png)

`doc/residue_typical.png` shows the residue at typical against the input: the residue bench's 13
sweep points on transistors (core extracted), the model's residue at the same inputs from the
`model_fit` run, and 2 Vin - D Vref. The lower axes give the transistors' error against the 1.0 mV of
residue_error and the model's difference from the transistors.

![Tone spectrum at typical](tone_spectrum_typical.png)

`doc/tone_spectrum_typical.png` shows the spectrum of the 32 held samples (Vres + D Vref)/2 of the
tone bench at typical and their SFDR of 91.4 dB (core extracted). The record holds 15 periods of
9.375 MHz.

![Mismatch thresholds](mismatch_thresholds.png)

`doc/mismatch_thresholds.png` shows both comparator thresholds of each of the 40 mismatch samples at
slow, against +-125 mV and the +-60 mV band of threshold_offset (core extracted).

![Loop figures](loop_figures.png)

`doc/loop_figures.png` shows the loop gain T (magnitude and phase) of the loop bench at the four
corners (core extracted), with each crossover and its phase margin marked. The loop deck writes the
curve to `loop_gain.txt` in its run folder.
