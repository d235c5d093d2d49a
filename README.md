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

Every figure below is from the schematic (transistors and kit passives with estimated wire loads; no
layout is drawn yet), from the CI run of `signoff run signoff/shira.toml` on 2026-12-21 (commit 945349b, 8 cores), and
was tabulated by `scripts/results_table.py` from that run's `build/signoff/shira/spec/values.csv`.
Mismatch rows give the worst of 40 fixed-seed samples at slow. Every transistor row is met at every
corner; the "not built" rows are in `signoff/pending`. Stretch rows gate nothing and have no pending
row; `signoff run` prints them as notes: OTA gain at slow_hot is 81.65 dB against the stretch bound
of 85.

| row | limit | typical | slow | slow_hot | fast | unit |
|---|---|---|---|---|---|---|
| residue_error | <= 1.0 | 0.073 | 0.184 | 0.087 | 0.119 | mV |
| function_typical | <= 0 | 0 |  |  |  | points |
| function | <= 0 | 0 | 0 | 0 | 0 | points |
| power | <= 4.0 | 1.639 |  |  |  | mW |
| startup | <= 20 | 2 | 3 | 2 | 2 | cycles |
| ota_gain | >= 78 | 86.24 | 90.26 | 81.65 | 91.83 | dB |
| loop_pm | >= 60 | 80.15 | 80.5 | 80.98 | 78.42 | deg |
| boost_pm | >= 45 | 55.17 | 53.25 | 58.46 | 51.56 | deg |
| cm_pm | >= 45 | 89.34 | 90.67 | 87.06 | 90.02 | deg |
| boost_speed | >= 1.0 | 1.355 | 1.366 | 1.375 | 1.288 | ratio |
| ota_gain_slow_stretch (stretch) | >= 85 |  | 90.26 | 81.65 |  | dB |
| threshold_offset | <= 60 |  | 42.5 (40 samples) |  |  | mV |
| residue_range | <= 500 |  | 341.5 (40 samples) |  |  | mV |
| sfdr | >= 66 | 91.58 | 84.62 | 85.33 | 97.65 | dB |
| model_agreement | <= 0.3 | not built |  |  |  | mV |
| model_sndr | >= 58 | not built |  |  |  | dB |
| model_sndr_stretch (stretch) | >= 60 | not built |  |  |  | dB |
| logic_bench | <= 0 | not built |  |  |  | failures |
| logic_reset | <= 0 | not built |  |  |  | outputs |
| flow_period | <= 50 | not built |  |  |  | ns |
| flow_setup | >= 0 | not built |  |  |  | ns |
| flow_hold | >= 0 | not built |  |  |  | ns |
| flow_violations | <= 0 | not built |  |  |  | violations |

## Measures

- Whole-stage transient (stage, its next stage as load, about 570 PSP transistors): about 20 to 22 s
  of one core per 50 ns cycle in the CI run (residue 33 cycles in ~715 s, tone 40 in ~890 s, a
  mismatch sample of 23 in ~470 s, runs in parallel on 8 cores), against the plan's budget of 5 s:
  the cycle budget is not met (doc/design_review.rst, R10).
- CI wall time on 8 cores: 4597 s, about 77 minutes (unit tests, then signoff: 65 min for the benches,
  ~12 min for the planted fault's rerun of the residue bench), most of it in the 40 mismatch samples
  (23 conversions each), which push CI past an hour.
- Other figures of the same runs (schematic): bootstrapped-switch stress_v 1.31 V typical, 1.21 V
  slow, 1.19 V slow_hot, 1.42 V fast (over vdd at every corner, in edge transients: open in
  doc/design_review.rst, R11); overload_error_mv at most 0.065; loop beta 0.25 to 0.32 and OTA unity-gain
  frequency 260 MHz at slow_hot.

## Set-up and use

Tools the project needs, found on the machine's PATH: `signoff` (the project's sign-off), `ngspice`
(45, with the OSDI models of IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`), KLayout with its Python module
(`$PYTHON_EXE`, for the layout script and IHP's PCells), Python 3 and GNU make. `.ci/run` installs the
rest (pytest, and KLayout's Python module where it is missing).

    make sim     # the main job: residue bench at typical, its 13 points printed (Vin, D, Vres, error, CM)
    make test    # the tests: unit tests, the layout, then `signoff run` on every configuration in signoff/

`make bench B=NAME CORNER=typical` runs one bench at one corner (`SAMPLES=4` adds mismatch draws);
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
