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

## Results

RESULTS_TABLE

## Set-up and use

Tools the project needs, found on the machine's PATH: `signoff` (the project's sign-off), `ngspice`
(45, with the OSDI models of IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2`), Python 3 and GNU make. `.ci/run`
installs the rest (pytest).

    make sim     # the main job: residue bench at typical, its 13 points printed (Vin, D, Vres, error)
    make test    # the tests: unit tests, then `signoff run` on every configuration in signoff/

`make bench B=NAME CORNER=typical` runs one bench at one corner (`SAMPLES=4` adds mismatch draws).
`signoff run signoff/shira.toml` ends with its verdict: only `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not
met or not built yet, which CI prints.

## Layout of the repository

- `cells/`: the blocks; `benches/`: ngspice decks (`residue`, `loop`, `startup`, `mismatch`, `tone`,
  and the block benches `comp`, `switch`), the shared whole-stage fixture, the stimulus generator
  (`benches/stim/`) and the post scripts that turn sample lines into figures (`benches/post/`).
- `signoff/shira.toml`: cells, benches and planted faults; `signoff/shira.limits.toml`: the locked
  limits (a byte-equal copy of the specification's lock); `signoff/pending`: what is open.
- `tests/`: unit tests of the post scripts; `tests/faults/`: planted faults (patches applied to a copy).
- `docs/review.md`: the design review findings and what shows each handled; `docs/design-notes.md`:
  design failures met, with cause and fix.
