# SHIRA

SHIRA is analog IP: the 1.5-bit front-end stage of a 10-bit, 20 MS/s pipeline ADC (the baseband
converter of a radio receiver chip) on IHP SG13G2 at a 1.2 V core supply (1.08 to 1.32 V, -40 to
85 C). It samples a 1.0 Vpp differential input, decides D in {-1, 0, +1} with two comparators at
+-Vref/4, and amplifies the residue 2 Vin - D Vref (Vref = 0.5 V) with a flip-around switched-capacitor
MDAC. Its folded-cascode OTA is gain-boosted (an auxiliary amplifier on each of its four cascodes), so
the residue is within 1 mV of 2 Vin - D Vref at every corner without gain calibration and without
mismatch; mismatch adds an offset to the residue.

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
The OTA with its four boosters and the CMFB (`layout/ota_core.py`), the MDAC network `shira_sc`
(`layout/mdac.py`) and the comparator `shira_comp` (`layout/comp.py`) are drawn, and every bench of the
stage simulates them extracted from their layouts.

## Results

The table gives the worst value of each row at each corner from the CI run of d2dde97 (clean clone,
empty HOME, 8 cores, 2026-12-24): `signoff run` on `signoff/shira.toml`, `signoff/ota.toml` and
`signoff/comp.toml`, all three `SIGNOFF PASS`, tabulated by `scripts/results_table.py` from their
`spec/values.csv`. Every transistor row of the stage is simulated with the drawn cells (`shira_ota`
with its four boosters, `shira_cmfb`, `shira_sc` and `shira_comp`) extracted from their layouts
(capacitance, the fingers of each transistor merged by `make extract`) and every other block from its
schematic with estimated wire loads; signoff calls such a mixed netlist "schematic". The source
column says where each figure comes from: transistors, the real-number model (`model/shira_stage.sv`,
whose parameters the `model` bench takes from block simulations on that same netlist at each corner;
`model_fit` compares it with the transistors), or the RTL (Icarus, and the stock OpenROAD flow,
"configured"). switch_stress is a row of the project's own configuration (`benches/stage_shared.toml`,
which `signoff/shira.toml` includes), the 1.2 V devices' 1.65 V. The last two rows are the drawn OTA core with the drawn MDAC network, and the
drawn comparator, alone ("layout"). Mismatch rows give the worst of 40 fixed-seed samples at slow.
Stretch rows gate nothing (the OTA's gain at slow_hot, 82.20 dB, misses the stretch bound of 85).
`doc/datasheet.md` gives every figure with its source and run; what is open is in `signoff/pending`.

| row | limit | typical | slow | slow_hot | fast | unit | source | netlist |
|---|---|---|---|---|---|---|---|---|
| residue_error | <= 1.0 | 0.097 | 0.178 | 0.118 | 0.14 | mV | transistors | schematic |
| function_typical | <= 0 | 0 |  |  |  | points | transistors | schematic |
| function | <= 0 | 0 | 0 | 0 | 0 | points | transistors | schematic |
| power | <= 4.0 | 1.684 |  |  |  | mW | transistors | schematic |
| startup | <= 20 | 3 | 4 | 3 | 3 | cycles | transistors | schematic |
| ota_gain | >= 78 | 86.75 | 89.45 | 82.2 | 92.11 | dB | transistors | schematic |
| loop_pm | >= 60 | 79.18 | 78.73 | 80.13 | 77.1 | deg | transistors | schematic |
| boost_pm | >= 45 | 56.31 | 52.82 | 62.56 | 47.39 | deg | transistors | schematic |
| cm_pm | >= 45 | 89 | 88.36 | 86.77 | 89.51 | deg | transistors | schematic |
| boost_speed | >= 1.0 | 1.276 | 1.314 | 1.27 | 1.258 | ratio | transistors | schematic |
| ota_gain_slow_stretch (stretch) | >= 85 |  | 89.45 | 82.2 |  | dB | transistors | schematic |
| threshold_offset | <= 60 |  | 41 (40 samples) |  |  | mV | transistors | schematic |
| residue_range | <= 500 |  | 333.3 (40 samples) |  |  | mV | transistors | schematic |
| sfdr | >= 66 | 88.1 | 79.54 | 84.91 | 91.71 | dB | transistors | schematic |
| model_agreement | <= 0.3 | 0.05817 |  |  |  | mV | model and transistors | schematic |
| model_sndr | >= 58 | 60.33 | 60.75 | 60.14 | 60.45 | dB | model | schematic |
| model_sndr_stretch (stretch) | >= 60 | 60.33 | 60.75 | 60.14 | 60.45 | dB | model | schematic |
| logic_bench | <= 0 | 0 |  |  |  | failures | RTL | configured |
| logic_reset | <= 0 | 0 |  |  |  | outputs | RTL | configured |
| flow_period | <= 50 | 50 |  |  |  | ns | RTL | configured |
| flow_setup | >= 0 | 23.66 |  |  |  | ns | RTL | configured |
| flow_hold | >= 0 | 0.1945 |  |  |  | ns | RTL | configured |
| flow_violations | <= 0 | 0 |  |  |  | violations | RTL | configured |
| switch_stress | <= 1.65 | 1.357 | 1.22 | 1.225 | 1.489 | V | transistors | schematic |
| ota_alone_gain | >= 78 | 86.75 | 89.45 | 82.2 | 92.11 | dB | transistors | layout |
| comp_alone_threshold | <= 60 | 7.69 | 0.611 | 5.493 | 7.202 | mV | transistors | layout |

At the range crossings (`make crossings`, the drawn cells extracted, `doc/crossings.md`) every binding
row holds, ota_gain at ff, 1.08 V, 85 C with bcs passives included (80.74 dB).

![Residue at typical](doc/residue_typical.png)

The residue at typical: the residue bench's 13 sweep points on transistors, the model's residue at the
same inputs (`model_fit`) and 2 Vin - D Vref, with the transistors' error against the 1.0 mV row and
the model's difference from them (CI run of d2dde97, drawn cells extracted; `make plots`,
`doc/plots/plots.py`).

## Layout

![OTA core](doc/ota_core.png)

The OTA core as drawn by `layout/ota_core.py` (IHP PCells through klayout.db, with the drawing
helpers of `layout/draw.py`), rendered from its GDS by `make layout-png`. The input pair is four
50 um units a side in ABBA/BAAB rows with dummies in its own n-well, the fold sinks and PMOS sources
are interdigitated about the centre, each booster sits beside its cascode row, and the CMFB's four
caps form one symmetric row. Routing is straight straps on a fixed track plan. An ntap1 strip lies
above and below every PMOS row, and ptap1 strips lie above and below each group of NMOS rows and
between two rows wherever a part of a diffusion would otherwise be more than 19.5 um from one (LU.b).

![MDAC network](doc/mdac.png)

The MDAC network (`layout/mdac.py`): the four 0.5 pF units on two diagonals of a 4 x 4 array whose
ring of twelve dummies has both plates on vss, so Cs and Cf of each side are point-symmetric about
the centre and the two sides are mirrored. The top plates xp and xn run down the middle channel to
the top-plate switches below the array (26.6 and 26.5 fF of wiring each), the feedback switches and
their boost circuits sit beside the feedback caps, and the DAC switches and the vcm boost circuit sit
above the sampling caps, with the clocks interleaved with the supplies on the bus between.

![Comparator](doc/comp.png)

The comparator (`layout/comp.py`): the switched-capacitor threshold network above, the latch below,
both mirrored about one axis. The latch's input pair and cross-coupled devices twist at the axis,
each clock and supply has a track on either side, and the threshold caps form one symmetric row
(xa and xb carry 8.67 and 8.74 fF of wiring, gp and gn 10.07 fF each).

Areas (signoff's bounding boxes): `shira_ota` with its boosters 130.86 x 176.83 um (23,140 um2),
`shira_cmfb` 65.40 x 36.46 um (2,384.5 um2), `shira_sc` 120.80 x 140.62 um (16,987 um2), `shira_comp`
43.70 x 83.32 um (3,641.1 um2). `signoff run signoff/ota.toml` (the OTA core and the MDAC network)
passes DRC (zero errors), LVS and its planted layout fault, and `signoff run signoff/comp.toml` DRC,
LVS and the drawn comparator's own threshold row.

## Measures

- CI (clean clone of d2dde97, empty HOME, 8 cores): `SIGNOFF PASS` for `signoff/shira.toml` (22 of
  22 rows, 3 of 3 planted faults), `signoff/ota.toml` and `signoff/comp.toml`, 1066 s of wall time and
  5,816 core-seconds (user and system time of every process of `.ci/run`), which `.ci/run` prints as
  24.8 mean residue runs (the five residue runs of the same CI took 234 core-seconds each on
  average), within the budget of 30. The clean-clone CI of 2b15156, with the same GDS, gave the same
  `values.csv` for all three configurations in 1083 s and 5,881 core-seconds, 27.0 mean residue runs. The clean-clone CIs of the earlier commits 384d1d3, f2f65e0,
  16dd71c and 020b9ef came to 28.6, 22.7, 23.8 and 24.2 mean residue runs: the multiple moves by a
  sixth from run to run with the machine's load.
- Core-seconds by bench in that run: mismatch 1,895 (40 samples, 47 a sample), tone 1,267, residue
  1,171 (four corners and the comparator fault's rerun), model 585 (four corners and the model
  fault's four), model_fit 253, startup 173, the drawn comparator's `comp` bench 123, loop 101, the
  drawn OTA core's `ota` bench 73, flow 66, logic 2.
- Model parameters (`model` bench, block decks on the stage's netlist; typical, slow, slow_hot, fast):
  eps 1.56e-4, 1.11e-4, 2.45e-4, 0.94e-4; tau 1.41, 1.60, 1.86, 1.12 ns; slew 0.188, 0.180, 0.154,
  0.230 V/ns; comparator offsets -7.5/+5.5, -3.5/+2.5, -5.5/+3.5, -7.5/+4.5 mV; residue offset -0.015,
  0.047, -0.015, -0.009 mV; sampled noise 385.6, 325.4, 410.5, 366.6 uV rms at the residue (a
  `.noise` estimate: 180 uV from the sampling network and 341 uV from the amplify phase at typical);
  sndr_db 60.33, 60.75, 60.14, 60.45 (sfdr 84.4, 84.1, 83.7, 84.6 dB).
- `model_fit` at typical: 0.058 mV at the read instant; at 28, 31 and 35 ns of the conversion the model
  misses the transistors by 180, 19.0 and 1.13 mV (an ideal model by 257, 28.2 and 1.76), because the
  next stage's held sample pulls the output toward the previous residue at the start of p2 and the
  model starts from 0 (`doc/design-notes.md`).
- Logic: 0 failures in 18,369 checked samples (ideal model, and comparator offsets of +-50 mV both
  ways with gain error, offset and noise), 0 unknown outputs after reset; flow at 20 MHz: setup slack
  23.66 ns, hold slack 0.19 ns (worst of the slow and fast corners, 5% derate), 0 route violations,
  2313.4 um2 of cells.
- Other figures of the same run: stress_v 1.357 V typical, 1.220 V slow, 1.225 V slow_hot, 1.489 V
  fast; overload_error_mv 0.057, 0.147, 0.076, 0.043; loop beta 0.26 to 0.32 (read at 1 kHz);
  swing_gain_db 86.0, 88.5, 79.0, 91.5 dB; power at typical 1.684 mW.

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
`make block B=comp CORNER=slow` runs a block bench (`comp`, `comp_timing`, `switch`; configuration
`benches/blocks.toml`); `make layout` draws the OTA core, the MDAC network and the comparator into
`build/gds/`, `make extract` extracts them with their fingers merged and checks every net that a deck
probes in them, and `make layout-png` renders `doc/ota_core.png`, `doc/mdac.png` and `doc/comp.png`;
`make crossings JOBS=4` runs the comp, switch, loop and residue benches at the range crossings on the
drawn cells' extraction (`benches/crossings.toml`, outside CI, about 2,600 core-seconds on the host
of the last run; results in `doc/crossings.md`, tables by `scripts/crossings_tables.py build/crossings`).
`signoff run signoff/shira.toml` ends with its verdict: only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not
met or not built yet, which CI prints.

## Layout of the repository

- `cells/`: the blocks; `layout/`: the layout scripts of the OTA core, the MDAC network and the
  comparator (`ota_core.py`, `mdac.py`, `comp.py`) with their drawing helpers (`draw.py`), the finger
  merge of the extractions (`merge_fingers.py`) and the PNG renderer; `benches/`: ngspice decks
  (`residue`, `loop` with its measurement script `loop_measure.ngs`, `startup`, `tone`, the `mismatch`
  command bench's deck and its script `mismatch.py`, and the block benches `comp`, `comp_timing`,
  `switch`), the shared whole-stage fixture and sources, the stimulus generator (`benches/stim/`) and
  the post scripts that turn sample lines into figures (`benches/post/`).
- `model/`: the real-number SystemVerilog model of the stage (`shira_stage.sv`) and the ideal 9-bit
  back-end (`shira_backend.sv`); `rtl/`: the delay alignment and overlap-add logic (`shira_align.sv`);
  `flow/`: its OpenROAD-flow-scripts configuration and constraints; `benches/model/` and
  `benches/logic/`: the decks and testbenches of the `model`, `model_fit` and `logic` command benches
  (`benches/model.py`, `benches/model_fit.py`, `benches/logic.py`; the flow's is `benches/flow.py`).
- `signoff/shira.toml`: cells, benches and planted faults, with the drawn cells' extraction and the
  device-voltage row from `benches/stage_shared.toml`, which the range crossings share;
  `signoff/ota.toml`: the drawn OTA core and MDAC network (DRC, LVS, the OTA's extracted gain, a
  layout fault); `signoff/comp.toml`: the drawn comparator (DRC, LVS, its extracted thresholds);
  `signoff/*.limits.toml`: the locked limits (byte-equal copies of the specification's lock);
  `signoff/pending`: what is open.
- `scripts/`: CI's bench times and budget (`bench_times.py`), the README's results table
  (`results_table.py`), the check of the decks' probes against the simulated netlists
  (`probe_nets.py`) and the crossings' tables (`crossings_tables.py`).
- `tests/`: unit tests of the project's measurements and scripts; `tests/cases/`: test inputs the
  project writes (the loop measurement's known-answer circuit, a run folder for the plots);
  `tests/faults/`: planted faults (patches applied to a copy).
- `doc/design_review.rst`: the design review findings, each with its run or test and its state;
  `doc/design-notes.md`: design failures met, with cause and fix; `doc/crossings.md`: the range
  crossings; `doc/datasheet.md`: every figure with its source and run; `doc/ota_core.png`,
  `doc/mdac.png`, `doc/comp.png`: the drawn cells.
