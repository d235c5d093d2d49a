# SHIRA review table

The project's own record of the design review of the plan (findings R1 to R12) and of the second
review's cases (S1 to S3): for each, the run or test that shows it handled, and its state. Figures
are from the schematic (transistors and kit passives with estimated wire loads), from `signoff sim`
runs of the named bench at the named corner made while the first cut was built; the CI run of
`signoff run signoff/shira.toml` gives the figures of record in the README. "open" means not shown
yet or not met, and says why.

| id | finding (short) | fix in the design | shown by | state |
|---|---|---|---|---|
| R1 | one switch per side for Cs and Cf pins the output to the reference | four `shira_bootsw` in the stage (one a capacitor), four in the load | `residue`: function_typical, D = +-1 points within 10 mV (missed_points 0 at typical) | handled |
| R2 | loop bench had no valid operating point | bench-only DC paths (1e12 H inductors) at the clock-set nodes; printed op check (op_ok, out_err_mv, sat_margin); op_ok = 0 zeroes dc_gain_db, pm_deg, swing_gain_db so the rows fail | `loop` prints op_ok = 1 at all four corners; a copy of the deck with a -50 mV CM offset printed op_ok = 0 and dc_gain_db = 0 (run once while designing, not a CI case) | handled |
| R3 | comparators fired by p1e inverted kick the sampled node | clkc is an inverter on the q1e net itself (fires after the top-plate gate drive falls); comparators tap the input through their own switches | `residue` (CI run of 945349b): worst error at D = +-1 points against D = 0 points | handled: excess 0.04 mV typical, 0.16 slow, 0.06 slow_hot, 0.07 fast (worst D = +-1 point 0.18 mV at slow); the bench now gives three warm-up conversions after the supply ramp (the stage needs three at slow), so the first measured point is out of the start-up tail (0.06 mV at slow) |
| R4 | residue bench never tested slewing or settling | each measured conversion preceded by one at the opposite end of full scale; the load decides and drives its own DAC, its Cf holds its sample | `residue` at slow_hot: error_mv 0.09 (CI run of 945349b); `tone` holds the other order, a large residue followed by an input of the same sign, which the residue bench lacks (it showed a feedback switch left on into p1 at slow: design notes) | handled |
| R5 | loop figures were not the rows' quantities | `loop` prints beta, T (t_db) and A = T/beta (dc_gain_db) below the dominant pole; balanced probes in antiphase (pm_deg) and in phase (cm_pm_deg) | `loop` prints beta, t_db, dc_gain_db at every corner | open in part: the loop measurement lives in the deck's control section and has no known-answer test of its own yet |
| R6 | cascodes in triode at the swing ends at slow_hot | Vds,sat sized for 85 C; boosted NMOS fold at ~0.13 V | `loop` swing_gain_db: 89.2 dB slow, 79.1 dB slow_hot (>= 78); `residue` slow_hot error_mv 0.09 (CI run of 945349b) | handled |
| R7 | OTA open loop in p1 rails on offset or over-range | outputs reset to vcm in p1 (`shira_sc`); +-0.6 V over-range points followed by mid-scale ones | `residue` overload_error_mv (CI run of 945349b): 0.021 mV typical, 0.065 slow, 0.026 slow_hot, 0.019 fast; `mismatch` residue_error_mv up to 5.8 mV in 40 samples at slow (18.6 mV before the feedback switch's boost circuit was fixed) (the OTA's offset under mismatch, times ~1/beta: an offset of the residue, well inside the +-125 mV that the next stage's redundancy takes) | handled |
| R8 | beta 0.45 was a best case | beta taken from the netlist by `loop` | `loop` beta 0.25 to 0.32 (lower than the plan's 0.40, from the input pair's ~0.4 pF); f_u 260 MHz at slow_hot, beta f_u >= 83 MHz against the 67 MHz budget | handled (beta lower than planned, budget still met) |
| R9 | load tally left out wcs caps and the OTA's own output | load ~2 pF per side in `loop`; OTA ~1.0 mA | `residue` power_mw 1.64 at typical; `loop` ugf_mhz 330 typical, 260 slow_hot | handled |
| R10 | CI time had no budget | cycle counts per bench (residue 33, tone 40, startup 25, mismatch 23); CI prints each bench's wall time | measured (CI run of 945349b): about 20 to 22 s per 50 ns cycle of the whole stage with its load (~570 MOS, PSP) on one core with 8 runs in parallel, against the plan's 5 s | open: 4x over the plan's cycle budget; CI takes about 77 minutes on 8 cores (see README) |
| R11 | bootstrapped-switch stress at fast with over-range | Abo-Gray style protection in `shira_bootsw`; `residue` prints stress_v over its run, over-range included | `residue` stress_v (CI run of 945349b): 1.31 V typical (vdd 1.2), 1.21 V slow (1.08), 1.19 V slow_hot (1.08), 1.42 V fast (1.32) | open: over vdd by 0.1 V at fast, in short transients at the clock edges (the phase buffer's own outputs overshoot to ~1.35 V there) |
| R12 | the 13-point grid could not fail residue_range | `mismatch` also reads the residue at each found threshold +-1 mV; missed_points counts wrong decisions and residues over 10 mV off | `mismatch` (40 samples at slow, CI run): residue_peak_mv at most 341 (row 500), threshold_error_mv at most 42.5 (row 60); unit tests of the post scripts | handled |
| S1 | plain switches at mid-supply barely conduct at 1.08 V, slow, cold | feedback and vcm DAC switches bootstrapped (Vgs ~0.8 vdd); TGs kept only where caps are small or accuracy is not needed (comparator SC network, CMFB refresh, output reset), each sized for slow | `switch` fbron_ohm 180 at slow, and fb_gate_off_v 3 mV at slow (the boosted gates off 3 ns after q2 falls with the outputs at vcm +- 0.25 V; 1.57 V before the boost circuits' pull-downs were made to win); `residue` at slow error_mv 0.18 (CI run of 945349b); comparator thresholds correct at slow in `comp` | handled; the comparator network's settling at slow is shown only through its thresholds |
| S2 | residue read 0.5 ns after the next stage has sampled it | every residue read at 48.4 ns of the conversion, before p2e falls at 48.5 ns; the model's t_amp must use the same instant (written into the model's pending row) | `residue`, `tone`, `startup`, `mismatch` decks (read time in each) | handled for the benches; the model is not built yet |
| S3 | the start-up row could pass with a dead OTA | `startup` alternates +0.4 and -0.4 V (ideal residues +-0.3 V, D = +-1) and counts a conversion right only with the ideal decision and a residue within 1 mV | `startup` cycles 2 to 3 at typical, slow, fast; unit test `test_startup_dead_stage_is_never_settled` | handled |
