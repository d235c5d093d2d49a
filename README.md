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

The table gives the worst value of each row at each corner from the CI run of bf49cfe (clean clone,
8 cores, 2026-12-21): `signoff run signoff/shira.toml` and `signoff run signoff/ota.toml`, tabulated by
`scripts/results_table.py` from their `spec/values.csv`. Every transistor row of the stage is simulated
with the drawn OTA core (`shira_ota` with its four boosters, and `shira_cmfb`) extracted from its
layout (capacitance, the fingers of each transistor merged by `make extract`) and every other block
from its schematic with estimated wire loads; signoff calls such a mixed netlist "schematic". The
last row, `ota_alone_gain`, is the drawn core alone on signoff's own extraction ("layout"). The held-
sample SFDR row, which the specification asks on the schematic, was also run with the extracted core.
Mismatch rows give the worst of 40 fixed-seed samples at slow. Stretch rows gate nothing and have no
pending row (the OTA's gain at slow_hot, 81.61 dB, misses the stretch bound of 85); the "not built"
rows and every other open item are in `signoff/pending`.

| row | limit | typical | slow | slow_hot | fast | unit | netlist |
|---|---|---|---|---|---|---|---|
| residue_error | <= 1.0 | 0.103 | 0.178 | 0.094 | 0.167 | mV | schematic |
| function_typical | <= 0 | 0 |  |  |  | points | schematic |
| function | <= 0 | 0 | 0 | 0 | 0 | points | schematic |
| power | <= 4.0 | 1.639 |  |  |  | mW | schematic |
| startup | <= 20 | 3 | 4 | 3 | 3 | cycles | schematic |
| ota_gain | >= 78 | 86.2 | 90.17 | 81.61 | 91.76 | dB | schematic |
| loop_pm | >= 60 | 78.62 | 78.73 | 79.44 | 76.61 | deg | schematic |
| boost_pm | >= 45 | 54.41 | 50.38 | 59.15 | 47.18 | deg | schematic |
| cm_pm | >= 45 | 88.36 | 90.38 | 85.93 | 89.17 | deg | schematic |
| boost_speed | >= 1.0 | 1.177 | 1.19 | 1.182 | 1.134 | ratio | schematic |
| ota_gain_slow_stretch (stretch) | >= 85 |  | 90.17 | 81.61 |  | dB | schematic |
| threshold_offset | <= 60 |  | 30.5 (40 samples) |  |  | mV | schematic |
| residue_range | <= 500 |  | 309.7 (40 samples) |  |  | mV | schematic |
| sfdr | >= 66 | 91.37 | 82.44 | 85.34 | 96.53 | dB | schematic |
| model_agreement | <= 0.3 | not built |  |  |  | mV |  |
| model_sndr | >= 58 | not built |  |  |  | dB |  |
| model_sndr_stretch (stretch) | >= 60 | not built |  |  |  | dB |  |
| logic_bench | <= 0 | not built |  |  |  | failures |  |
| logic_reset | <= 0 | not built |  |  |  | outputs |  |
| flow_period | <= 50 | not built |  |  |  | ns |  |
| flow_setup | >= 0 | not built |  |  |  | ns |  |
| flow_hold | >= 0 | not built |  |  |  | ns |  |
| flow_violations | <= 0 | not built |  |  |  | violations |  |
| ota_alone_gain | >= 78 | 86.47 | 90.32 | 81.82 | 92.16 | dB | layout |

At the range crossings (`make crossings`, schematic, `doc/crossings.md`) every row holds except
ota_gain at ff, 1.08 V, 85 C with bcs passives: 76.47 dB against 78 (in `signoff/pending`).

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

- CI (clean clone of bf49cfe, empty HOME, 8 cores): exit 0, `SIGNOFF PASS` for `signoff/ota.toml` and
  `SIGNOFF OPEN` for `signoff/shira.toml` (only the rows of the model and logic, which are not built,
  fail); 3812 s of wall time and 22,240 core-seconds (user and system time of every process of
  `.ci/run`), against a budget of 10,000 core-seconds, which is not met (`signoff/pending`).
- Core-seconds by bench in that run (ngspice's own processor time): mismatch 15,061 (40 samples, 376 a
  sample), residue 2,924 (four corners and the planted fault's rerun at typical), tone 2,654, startup
  531; the drawn core's `ota` bench and the stage's `loop` bench record no processor time (826 and
  106 s of wall time for four corners each), and DRC, LVS and extraction took about half a minute.
- Whole-stage transient (stage and its next stage, about 570 PSP transistors, OTA core extracted with
  merged fingers), 8 runs side by side: the residue bench took 525 to 640 core-seconds for its 33
  conversions at reltol 2e-4 (16 to 19 a conversion), a mismatch sample 376 at 1e-4 (15 conversions
  of the stage without its load and 11 with it). Before the fingers were merged the same benches took
  1.5 times as long.
- Other figures of the same run: bootstrapped-switch stress_v 1.30 V typical, 1.21 V slow, 1.18 V
  slow_hot, 1.42 V fast (over vdd at fast, open: `signoff/pending`); overload_error_mv at most 0.073;
  output CM at the read instant of the first measured point 24.5 mV typical, 85.4 mV slow (the start-up
  tail); loop beta 0.27 to 0.33 and OTA unity-gain frequency 241 MHz at slow_hot; swing_gain_db 79.0 dB
  at slow_hot.
- `signoff run signoff/ota.toml` alone: the extracted core's own gain 86.47, 90.32, 81.82 and 92.16 dB
  at typical, slow, slow_hot and fast; DRC, LVS and its planted fault (an input-pair unit's drain on
  the other fold node, caught by LVS) pass.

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
  the two decks of the `mismatch` command bench and its script `mismatch.py`, and the block benches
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
