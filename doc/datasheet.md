# SHIRA datasheet

SHIRA is the 1.5-bit front-end stage of a 10-bit, 20 MS/s pipeline ADC on IHP SG13G2 at a 1.2 V core
supply. It samples a 1.0 Vpp differential input with bootstrapped NMOS switches, decides D in {-1, 0,
+1} with two dynamic latch comparators at +-Vref/4, and amplifies the residue 2 Vin - D Vref (Vref =
0.5 V differential) with a flip-around switched-capacitor MDAC (Cs = Cf = 0.5 pF cap_cmim a side). The
MDAC's folded-cascode OTA is gain-boosted, with an auxiliary amplifier on each of its four cascodes, and
has a switched-capacitor common-mode feedback. The residue needs no gain calibration in the back-end.

The IP is the subcircuit `shira_stage` (`cells/shira_stage.spice`). The OTA with its boosters and the
CMFB (`layout/ota_core.py`), the MDAC network (`layout/mdac.py`) and the comparator (`layout/comp.py`)
are drawn, and every other block is a hand-written schematic.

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
| power from vdd at 20 MS/s | 1.684 mW typical, 1.424 mW slow, 1.454 mW slow_hot, 1.936 mW fast |

The benches drive each reference through 50 ohm with 20 pF of decoupling, and each phase through 50
ohm with 100 ps edges. The power figures are from the residue bench (vdd alone, over the 26 sweep
conversions, CI run of d2dde97) and exclude the references and the bias current. Only the typical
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
  after p1e falls. dhi and dlo change 569 ps (typical) and 957 ps (slow) after the comparator clock
  rises for inputs 10 mV from a threshold, and later for inputs nearer a threshold. They hold until
  the next fall of p1e, so they are captured at the next rise of p1, as `shira_align` does.
- The comparator's timing deck (`benches/comp_timing.sp`, `signoff sim` of `signoff/comp.toml`, not
  CI) gives those pin figures on the extracted comparator, and, with inputs 10 mV from each
  threshold, 458 ps at typical and 788 ps at slow from the comparator clock's rise to the
  comparator's output. The slowest crossing, ss_pass_bcs, gives 793 ps (`doc/crossings.md`).

## Figures

Each row of `signoff/shira.limits.toml`, the project's own switch_stress row, and the rows of
`signoff/ota.limits.toml` and `signoff/comp.limits.toml`, with its limit and its worst value at each
corner. The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), slow_hot
(ss, 1.08 V, 85 C, wcs) and fast (ff, 1.32 V, -40 C, bcs).

Every row comes from the CI run of d2dde97 (clean clone, 8 cores, `signoff run` on
`signoff/shira.toml`, `signoff/ota.toml` and `signoff/comp.toml`, their `spec/values.csv`), which
ended without an error and with `SIGNOFF PASS` for all three. The transistor rows' netlist is the
drawn cells (the OTA with its four boosters, the CMFB, the MDAC network and the comparators)
extracted from their layouts, with capacitance and the fingers of each transistor merged, and every
other block from its schematic with estimated wire loads ("drawn cells extracted" below,
"schematic" in signoff's own tables). `ota_alone_gain` is the drawn OTA core and MDAC network in
the same loop bench, and `comp_alone_threshold` the drawn comparator in its threshold bench
("layout"). The held-sample SFDR row, which the specification asks on the schematic, was run with the
drawn cells extracted too. Mismatch rows give the worst of 40 fixed-seed samples at slow. The model
rows come from the real-number model, whose parameters the `model` bench takes from block simulations
of the same netlist at each corner; the logic rows from Icarus, the flow rows from the stock OpenROAD
flow.

| row | limit | typical | slow | slow_hot | fast | unit | source |
|---|---|---|---|---|---|---|---|
| residue_error | <= 1.0 | 0.097 | 0.178 | 0.118 | 0.14 | mV | drawn cells extracted |
| function_typical | <= 0 | 0 |  |  |  | points | drawn cells extracted |
| function | <= 0 | 0 | 0 | 0 | 0 | points | drawn cells extracted |
| power | <= 4.0 | 1.684 |  |  |  | mW | drawn cells extracted |
| startup | <= 20 | 3 | 4 | 3 | 3 | cycles | drawn cells extracted |
| ota_gain | >= 78 | 86.75 | 89.45 | 82.2 | 92.11 | dB | drawn cells extracted |
| loop_pm | >= 60 | 79.18 | 78.73 | 80.13 | 77.1 | deg | drawn cells extracted |
| boost_pm | >= 45 | 56.31 | 52.82 | 62.56 | 47.39 | deg | drawn cells extracted |
| cm_pm | >= 45 | 89 | 88.36 | 86.77 | 89.51 | deg | drawn cells extracted |
| boost_speed | >= 1.0 | 1.276 | 1.314 | 1.27 | 1.258 | ratio | drawn cells extracted |
| ota_gain_slow_stretch (stretch) | >= 85 |  | 89.45 | 82.2, unmet |  | dB | drawn cells extracted |
| threshold_offset | <= 60 |  | 41 |  |  | mV | drawn cells extracted |
| residue_range | <= 500 |  | 333.3 |  |  | mV | drawn cells extracted |
| sfdr | >= 66 | 88.1 | 79.54 | 84.91 | 91.71 | dB | drawn cells extracted |
| model_agreement | <= 0.3 | 0.05817 |  |  |  | mV | model against transistors |
| model_sndr | >= 58 | 60.33 | 60.75 | 60.14 | 60.45 | dB | model |
| model_sndr_stretch (stretch) | >= 60 | 60.33 | 60.75 | 60.14 | 60.45 | dB | model |
| logic_bench | <= 0 | 0 |  |  |  | failures | model and RTL |
| logic_reset | <= 0 | 0 |  |  |  | outputs | RTL |
| flow_period | <= 50 | 50 (20 MHz) |  |  |  | ns | routed logic |
| flow_setup | >= 0 | 23.66 |  |  |  | ns | routed logic |
| flow_hold | >= 0 | 0.1945 |  |  |  | ns | routed logic |
| flow_violations | <= 0 | 0 |  |  |  | violations | routed logic |
| switch_stress | <= 1.65 | 1.357 | 1.22 | 1.225 | 1.489 | V | drawn cells extracted |
| ota_alone_gain | >= 78 | 86.75 | 89.45 | 82.2 | 92.11 | dB | layout |
| comp_alone_threshold | <= 60 | 7.69 | 0.611 | 5.493 | 7.202 | mV | layout |

Notes on the table:
- residue_error, like every transistor row but the two mismatch rows (threshold_offset and
  residue_range), is simulated without mismatch.
- The SNDR is taken over 4096 coherent samples of a 9.37988 MHz full-scale tone with an ideal 9-bit
  back-end and the correction RTL.
- model_agreement is the worst of the 13 sweep points at the read instant. At 28, 31 and 35 ns of the
  conversion the model misses the transistors by 180, 19.0 and 1.13 mV (an ideal model by 257, 28.2
  and 1.76 mV): at the start of p2 the next stage's held sample pulls the output toward the previous
  residue, and the model starts from 0.
- logic_bench checked 18,369 samples. The flow row's slacks are the worst of its slow and fast
  corners with a 5% derate, and the routed logic has 2313.4 um2 of cells. The flow ran at 20 MHz, the
  50 ns period of `flow/constraint.sdc`.
- ota_alone_gain and ota_gain are equal because both run `benches/loop.sp` on the same merged
  extraction of the drawn cells.
- switch_stress holds the largest voltage across two terminals of any device of the bootstrapped
  input switches and of the MDAC's boosted vcm and feedback switches to the 1.65 V of the 1.2 V
  devices (SG13G2 Process Specification, Rev. 1.2, sections 2.1 and 2.2).

Other figures of the same run (drawn cells extracted, not rows): overload_error_mv 0.057, 0.147, 0.076
and 0.043 mV at typical, slow, slow_hot and fast; swing_gain_db 86.0, 88.5, 79.0 and 91.5 dB.

## Model parameters

The real-number model takes these from block simulations at each corner (CI run of d2dde97). The
sampled noise is an estimate from `.noise`, because ngspice has no periodic noise analysis and its
devices are silent in transient.

| parameter | typical | slow | slow_hot | fast | unit |
|---|---|---|---|---|---|
| eps (gain error) | 1.560e-4 | 1.111e-4 | 2.445e-4 | 0.937e-4 | |
| tau | 1.410 | 1.602 | 1.859 | 1.120 | ns |
| sr | 0.1884 | 0.1798 | 0.1543 | 0.2303 | V/ns |
| off_hi | -7.5 | -3.5 | -5.5 | -7.5 | mV |
| off_lo | +5.5 | +2.5 | +3.5 | +4.5 | mV |
| v_os | -0.015 | 0.047 | -0.015 | -0.009 | mV |
| sampled noise (`.noise` estimate) | 385.6 | 325.4 | 410.5 | 366.6 | uV rms |
| sfdr_db of the model run | 84.35 | 84.09 | 83.72 | 84.64 | dB |
| enob of the model run | 9.73 | 9.80 | 9.70 | 9.75 | bits |

At typical the noise is 180 uV rms from the sampling network and 341.0 uV from the amplify phase.

## Unmet and open

- ota_gain_slow_stretch (a stretch row, it gates nothing) is unmet at slow_hot: 82.20 dB against 85.
- swing_gain_db fell by 0.5 to 0.8 dB at the cold corners and crossings with the booster references
  that follow Vdsat (88.5 dB at slow, 89.0 dB before), where the plan asks that it not fall.
- The boost loops reach 47.0 deg and 1.20 at worst on the extracted core over the corners and
  crossings, against the plan's goal of 55 deg and 1.3 (the rows, 45 deg and 1.0, are met).
- signoff's extraction gives the top-plate dummies of the MDAC network unequal junction areas on xp
  and xn, worth about 18 uV of residue offset (a tool item).

These items stand in `signoff/pending`.

## Plots

Each plot below was made from the CI run of d2dde97 by

    python3 doc/plots/plots.py CLONE/build/signoff/shira doc/ --run "CI run of d2dde97"

where CLONE is the clean clone that CI ran in. The generator reads the benches' logs with the readers of the post
scripts in `benches/post/`, and it needs matplotlib.

![Residue at typical](residue_typical.png)

`doc/residue_typical.png` shows the residue at typical against the input: the residue bench's 13
sweep points on transistors (drawn cells extracted), the model's residue at the same inputs from the
`model_fit` run, and 2 Vin - D Vref. The lower axes give the transistors' error against the 1.0 mV of
residue_error and the model's difference from the transistors.

![Tone spectrum at typical](tone_spectrum_typical.png)

`doc/tone_spectrum_typical.png` shows the spectrum of the 32 held samples (Vres + D Vref)/2 of the
tone bench at typical and their SFDR of 88.1 dB (drawn cells extracted). The record holds 15 periods of
9.375 MHz.

![Mismatch thresholds](mismatch_thresholds.png)

`doc/mismatch_thresholds.png` shows both comparator thresholds of each of the 40 mismatch samples at
slow, against +-125 mV and the +-60 mV band of threshold_offset (drawn cells extracted).

![Loop figures](loop_figures.png)

`doc/loop_figures.png` shows the loop gain T (magnitude and phase) of the loop bench at the four
corners (OTA core and MDAC network extracted), with each crossover and its phase margin marked. The loop deck writes the
curve to `loop_gain.txt` in its run folder.
