# SHIRA

SHIRA is analog IP: the 1.5-bit front-end stage of a 10-bit, 20 MS/s pipeline ADC (the baseband
converter of a radio receiver chip) on IHP SG13G2 at a 1.2 V core supply (1.08 to 1.32 V, -40 to
85 C). It samples a 1.0 Vpp differential input, decides D in {-1, 0, +1} with two comparators at
+-Vref/4, and amplifies the residue 2 Vin - D Vref (Vref = 0.5 V) with a flip-around switched-capacitor
MDAC. Its folded-cascode OTA is gain-boosted (an auxiliary amplifier on each of its four cascodes), so
the residue is accurate to 1 mV at every corner without calibration.

## Block diagram

```
 vinp ─┬─[bootsw]─ Cs(p) ─┐ top plates    ┌──────────── OTA ────────────┬─ voutp ─┬─ load: the next
       └─[bootsw]─ Cf(p) ─┤ (p1e: vcmi)   │ folded cascode, 4 boosters  │ (p1: to │  stage's sampling
 vinn ─┬─[bootsw]─ Cs(n) ─┤               │ SC CMFB (vcm)               │   vcm)  │  network, its own
       └─[bootsw]─ Cf(n) ─┘               └─────────────────────────────┴─ voutn ─┘  comps and DAC
        │   Cs bottom in p2: vrefp / vcm / vrefn by D;  Cf bottom in p2: the output
        ├─ comp+ (own SC net, thr +Vref/4) ─ SR ─ dhi ─┐
        └─ comp- (own SC net, thr -Vref/4) ─ SR ─ dlo ─┴─ dacctl ─ DAC gates;  dhi, dlo out
 p1 p1e p2 ─ phbuf ─ switch gates; comparator clock from the top-plate gate drive   ibias ─ bias
```

Blocks (one hand-written SPICE subcircuit a file in `cells/`, sg13_lv devices and kit passives):
`shira_bootsw` (bootstrapped input switch), `shira_sc` (Cs = Cf = one 0.5 pF cap_cmim per side,
top-plate, feedback, reset and DAC switches; the mid-supply feedback and vcm switches are bootstrapped),
`shira_ota` with `shira_boost_n` and `shira_boost_p` (two each), `shira_cmfb` (switched-capacitor),
`shira_bias`, `shira_comp` (SC thresholds, dynamic latch, SR latch), `shira_dacctl`, `shira_phbuf`;
parents `shira_stage` (the IP) and `shira_load` (the next stage's sampling network, a bench load).
The OTA with its four boosters and the CMFB are drawn (`layout/ota_core.py`), and every bench of the
stage simulates that core extracted from its layout.

## Results

The table gives the worst value of each row at each corner from the CI run of 11eb994 (clean clone,
8 cores, 2026-12-21): `signoff run signoff/shira.toml` and `signoff run signoff/ota.toml`, both
`SIGNOFF PASS`, tabulated by `scripts/results_table.py` from their `spec/values.csv`. Every transistor
row of the stage is simulated with the drawn OTA core (`shira_ota` with its four boosters, and
`shira_cmfb`) extracted from its layout (capacitance, the fingers of each transistor merged by `make
extract`) and every other block from its schematic with estimated wire loads; signoff calls such a
mixed netlist "schematic". The source column says where each figure comes from: transistors, the
real-number model (`model/shira_stage.sv`, whose parameters the `model` bench takes from block
simulations on that same netlist at each corner; `model_fit` compares it with the transistors), or
the RTL (Icarus, and the stock OpenROAD flow, "configured"). The last row,
`ota_alone_gain`, is the drawn core alone ("layout"). Mismatch rows give the worst of 40 fixed-seed
samples at slow. Stretch rows gate nothing (the OTA's gain at slow_hot, 81.61 dB, misses the stretch
bound of 85). `doc/datasheet.md` gives every figure with its source and run; what is open is in
`signoff/pending`.

| row | limit | typical | slow | slow_hot | fast | unit | source | netlist |
|---|---|---|---|---|---|---|---|---|
| residue_error | <= 1.0 | 0.094 | 0.181 | 0.089 | 0.164 | mV | transistors | schematic |
| function_typical | <= 0 | 0 |  |  |  | points | transistors | schematic |
| function | <= 0 | 0 | 0 | 0 | 0 | points | transistors | schematic |
| power | <= 4.0 | 1.639 |  |  |  | mW | transistors | schematic |
| startup | <= 20 | 3 | 4 | 3 | 3 | cycles | transistors | schematic |
| ota_gain | >= 78 | 86.2 | 90.17 | 81.61 | 91.76 | dB | transistors | schematic |
| loop_pm | >= 60 | 78.62 | 78.73 | 79.44 | 76.61 | deg | transistors | schematic |
| boost_pm | >= 45 | 54.41 | 50.38 | 59.15 | 47.18 | deg | transistors | schematic |
| cm_pm | >= 45 | 88.36 | 90.38 | 85.93 | 89.17 | deg | transistors | schematic |
| boost_speed | >= 1.0 | 1.177 | 1.19 | 1.182 | 1.134 | ratio | transistors | schematic |
| ota_gain_slow_stretch (stretch) | >= 85 |  | 90.17 | 81.61 |  | dB | transistors | schematic |
| threshold_offset | <= 60 |  | 31 (40 samples) |  |  | mV | transistors | schematic |
| residue_range | <= 500 |  | 310.4 (40 samples) |  |  | mV | transistors | schematic |
| sfdr | >= 66 | 91.37 | 82.44 | 85.34 | 96.53 | dB | transistors | schematic |
| model_agreement | <= 0.3 | 0.03206 |  |  |  | mV | model and transistors | schematic |
| model_sndr | >= 58 | 60.29 | 60.78 | 60.09 | 60.43 | dB | model | schematic |
| model_sndr_stretch (stretch) | >= 60 | 60.29 | 60.78 | 60.09 | 60.43 | dB | model | schematic |
| logic_bench | <= 0 | 0 |  |  |  | failures | RTL | configured |
| logic_reset | <= 0 | 0 |  |  |  | outputs | RTL | configured |
| flow_period | <= 50 | 50 |  |  |  | ns | RTL | configured |
| flow_setup | >= 0 | 23.66 |  |  |  | ns | RTL | configured |
| flow_hold | >= 0 | 0.1945 |  |  |  | ns | RTL | configured |
| flow_violations | <= 0 | 0 |  |  |  | violations | RTL | configured |
| ota_alone_gain | >= 78 | 86.2 | 90.17 | 81.61 | 91.76 | dB | transistors | layout |

At the range crossings (`make crossings`, schematic, `doc/crossings.md`) every row holds except
ota_gain at ff, 1.08 V, 85 C with bcs passives: 76.47 dB against 78 (in `signoff/pending`).

![Residue at typical](doc/residue_typical.png)

The residue at typical: the residue bench's 13 sweep points on transistors, the model's residue at the
same inputs (`model_fit`) and 2 Vin - D Vref, with the transistors' error against the 1.0 mV row and
the model's difference from them (CI run of 11eb994, OTA core extracted; `make plots`,
`doc/plots/plots.py`).

## Layout

![OTA core](doc/ota_core.png)

The OTA core as drawn by `layout/ota_core.py` (IHP PCells through klayout.db), rendered from its GDS by
`make layout-png`. The input pair is four 50 um units a side in ABBA/BAAB rows with dummies in its own
n-well, the fold sinks and PMOS sources are interdigitated about the centre, each booster sits beside its
cascode row, and the CMFB's four caps form one symmetric row; routing is straight straps on a fixed
track plan. Areas (signoff's bounding boxes): `shira_ota` with its boosters 130.86 x 173.63 um
(22,721 um2), `shira_cmfb` 65.40 x 36.46 um (2,384.5 um2). `signoff run signoff/ota.toml` passes DRC
(zero errors), LVS and its planted layout fault.

## Measures

- CI (clean clone of 11eb994, empty HOME, 8 cores): `SIGNOFF PASS` for `signoff/ota.toml` and
  `signoff/shira.toml` (21 of 21 rows, 3 of 3 planted faults), 2388 s of wall time and 14,248
  core-seconds (user and system time of every process of `.ci/run`). The budget of 12,000
  core-seconds and the aim of 30 minutes are not met (`signoff/pending`). A clean-clone CI of
  7ef2fb9, which runs the same simulations with simpler bookkeeping in the mismatch deck, ended exit
  0 with `SIGNOFF PASS` for both, the same `values.csv`, 2651 s and 14,473 core-seconds.
- Core-seconds by bench in that run: mismatch 6,835 (40 samples, 171 a sample), tone 2,737, residue
  2,246 (four corners and the comparator fault's rerun), model 954 (four corners and the model fault's
  four), model_fit 494, startup 382, loop 154, the drawn core's `ota` bench 156, flow 116, logic 4.
- Model parameters (`model` bench, block decks on the stage's netlist; typical, slow, slow_hot, fast):
  eps 1.63e-4, 1.04e-4, 2.55e-4, 0.97e-4; tau 1.40, 1.57, 1.83, 1.02 ns; slew 0.188, 0.183, 0.154,
  0.230 V/ns; comparator offsets -9.5/+11.5, +3.5/-2.5, -4.5/+9.5, -7.5/+13.5 mV; residue offset 0.019,
  0.057, 0.016, 0.030 mV; sampled noise 389, 320, 416, 367 uV rms at the residue (a `.noise` estimate:
  181 uV from the sampling network and 345 uV from the amplify phase at typical); sndr_db 60.29, 60.78,
  60.09, 60.43 (sfdr 84.4, 84.3, 83.2, 84.0 dB).
- `model_fit` at typical: 0.032 mV at the read instant; at 28, 31 and 35 ns of the conversion the model
  misses the transistors by 145, 12.3 and 0.43 mV (an ideal model by 221, 21.3 and 0.99), because the
  next stage's held sample pulls the output toward the previous residue at the start of p2 and the
  model starts from 0 (`doc/design-notes.md`).
- Logic: 0 failures in 18,369 checked samples (ideal model, and comparator offsets of +-50 mV both
  ways with gain error, offset and noise), 0 unknown outputs after reset; flow at 20 MHz: setup slack
  23.66 ns, hold slack 0.19 ns (worst of the slow and fast corners, 5% derate), 0 route violations,
  2313.4 um2 of cells.
- Other figures of the same run: bootstrapped-switch stress_v 1.30 V typical, 1.19 V slow, 1.18 V
  slow_hot, 1.42 V fast (over vdd at fast, open: `signoff/pending`); loop beta 0.27 to 0.33 and OTA
  unity-gain frequency 241 MHz at slow_hot; swing_gain_db 79.0 dB at slow_hot.

## Set-up and use

Tools the project needs, found on the machine's PATH: `signoff` (the project's sign-off), `ngspice`
(45, with the OSDI models of IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`), KLayout with its Python module
(`$PYTHON_EXE`, for the layout script and IHP's PCells), Icarus Verilog (`iverilog`, `vvp`: the model
and the logic benches), Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (the flow bench,
on the kit's ihp-sg13g2 platform), Python 3 with NumPy, and GNU make. `.ci/run` installs the rest
(pytest, and KLayout's Python module where it is missing).

    make sim     # the main job: residue bench at typical, its 13 points printed (Vin, D, Vres, error, CM)
    make test    # the tests: unit tests, the layout and its extraction, then `signoff run` on every configuration in signoff/

`make bench B=NAME CORNER=typical` runs one bench at one corner (`SAMPLES=4` adds mismatch draws;
`B=model`, `B=model_fit`, `B=logic` and `B=flow` run the model, its fit, the logic and the flow);
`make block B=comp CORNER=slow` runs a block bench (`comp`, `switch`; configuration `benches/blocks.toml`);
`make layout` draws the OTA core into `build/gds/` and `make layout-png` renders `doc/ota_core.png`;
`make crossings JOBS=3` runs the comp, switch, loop and residue benches at the range crossings
(`benches/crossings.toml`, outside CI, about 8,200 core-seconds; results in `doc/crossings.md`).
`signoff run signoff/shira.toml` ends with its verdict: only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not
met or not built yet, which CI prints.

## Layout of the repository

- `cells/`: the blocks; `layout/`: the OTA core's layout script and its PNG renderer; `benches/`:
  ngspice decks (`residue`, `loop` with its measurement script `loop_measure.ngs`, `startup`, `tone`,
  the `mismatch` command bench's deck and its script `mismatch.py`, and the block benches
  `comp`, `switch`), the shared whole-stage fixture and sources, the stimulus generator
  (`benches/stim/`) and the post scripts that turn sample lines into figures (`benches/post/`).
- `model/`: the real-number SystemVerilog model of the stage (`shira_stage.sv`) and the ideal 9-bit
  back-end (`shira_backend.sv`); `rtl/`: the delay alignment and overlap-add logic (`shira_align.sv`);
  `flow/`: its OpenROAD-flow-scripts configuration and constraints; `benches/model/` and
  `benches/logic/`: the decks and testbenches of the `model`, `model_fit` and `logic` command benches
  (`benches/model.py`, `benches/model_fit.py`, `benches/logic.py`; the flow's is `benches/flow.py`).
- `signoff/shira.toml`: cells (the OTA core from its layout), benches and planted faults;
  `signoff/ota.toml`: the drawn core alone (DRC, LVS, its extracted gain, a layout fault);
  `signoff/*.limits.toml`: the locked limits (byte-equal copies of the specification's lock);
  `signoff/pending`: what is open.
- `tests/`: unit tests of the project's measurements; `tests/cases/`: test inputs the project writes
  (the loop measurement's known-answer circuit); `tests/faults/`: planted faults (patches applied to a
  copy).
- `doc/design_review.rst`: the design review findings, each with its run or test and its state;
  `doc/design-notes.md`: design failures met, with cause and fix; `doc/crossings.md`: the range
  crossings; `doc/ota_core.png`: the drawn core.
