SHIRA design review
===================

The project's record of the design review: the findings on the plan (R1 to R12), the second review's
cases (S1 to S3), the second round on the model, logic, layout and CI time (M1 to M5, C1), and the
third on the margins across the range and the next drawn blocks (N1 to N5). Each
row gives the failing case, its severity, the fix or the reason for none, the test or run that covers
it, and its state. Severity is *high* where the case breaks a binding row or the stage's function,
*medium* where it eats a row's margin or hides a fault from the benches, and *low* where it concerns
a measurement or the record. Figures are from the schematic (transistors and kit passives with
estimated wire loads) unless a row says "extracted" (the drawn cells), and name the run that made
them.

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 24 16

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - state
   * - R1
     - one switch per side feeds both Cs and Cf, so in p2 the output is pinned to the reference
     - high
     - four ``shira_bootsw`` in the stage, one a capacitor, and four in the load
     - ``residue``: function and function_typical (missed_points 0 at every corner)
     - handled
   * - R2
     - the loop bench has no valid operating point (floating capacitor nodes rail the outputs)
     - high
     - bench-only DC paths (1e12 H) at the nodes that the clocking sets; printed check op_ok (outputs
       within 20 mV of vcm, every cascode saturated), and op_ok = 0 zeroes the gain and margin figures
     - ``loop`` prints op_ok = 1 at every corner; a copy of the deck with a -50 mV CM offset printed
       op_ok = 0 (run once while designing, not a CI case)
     - handled
   * - R3
     - comparators fired by p1e inverted kick the sampled node before the top plates are off
     - high
     - comparator clock from the top-plate gate drive (q1e), inverted; comparators tap the input through
       their own switches
     - ``residue``: worst error at D = +-1 points against D = 0 points
     - handled: excess of the worst D = +-1 point over the worst D = 0 point 0.08 mV typical, 0.13 slow, 0.07 slow_hot,
       0.13 fast (CI run of bf49cfe, OTA core extracted); the worst D = +-1 point is the first measured
       one, which still carries the start-up CM
   * - R4
     - the residue bench never slews or settles (each DC point starts near its answer)
     - high
     - each measured conversion follows one at the opposite end of full scale; the load decides and
       drives its own DAC, its Cf holds its sample
     - ``residue`` at slow_hot; ``tone`` (large residue followed by a same-sign input)
     - handled: slow_hot error_mv 0.094 mV (CI run of bf49cfe, OTA core extracted)
   * - R5
     - the loop figures are not the rows' quantities (T in place of A, one probe mixing DM and CM)
     - medium
     - ``loop`` prints beta, T and A = T/beta below the dominant pole, with balanced probes in antiphase
       (pm_deg) and in phase (cm_pm_deg); the measurement is one script, ``benches/loop_measure.ngs``
     - ``tests/test_loop_measure.py``: a closed-form two-pole loop and a one-pole CM loop measured by
       the same script within 0.5 dB, 1 deg and 2% of frequency; copies with a probe or injection of the
       pair in phase, a voltage ratio of the wrong sign, or 2 beta, miss the known answer
     - handled; the boost-loop return ratio has no known-answer test of its own
   * - R6
     - cascodes in triode at the swing ends at slow_hot (Vdsat grows with temperature)
     - high
     - Vds,sat sized for 85 C; boosted NMOS fold held at ~0.13 V
     - ``loop`` swing_gain_db at every corner; ``residue`` at slow_hot
     - handled: swing_gain_db 89.0 dB slow, 79.0 dB slow_hot (CI run of bf49cfe, OTA core extracted);
       residue error at slow_hot 0.094 mV
   * - R7
     - the OTA is open loop in p1 and rails on offset or over-range
     - medium
     - outputs reset to vcm in p1; +-0.6 V over-range points followed by mid-scale ones
     - ``residue`` overload_error_mv; ``mismatch`` residue_error_mv
     - handled: overload_error_mv 0.013 mV typical, 0.073 slow, 0.029 slow_hot, 0.015 fast; mismatch
       residue_error_mv at most 5.4 mV in 40 samples at slow (CI run of bf49cfe, OTA core extracted)
   * - R8
     - beta of 0.45 was a best case
     - medium
     - beta taken from the netlist by ``loop``
     - ``loop`` beta (read at 1 kHz) and the loop's crossover at every corner
     - handled: beta 0.25 to 0.32, below the planned 0.40 (the input pair adds ~0.4 pF a side); beta f_u
       still at least 83 MHz at slow_hot against the 67 MHz settling budget
   * - R9
     - the load tally left out the wcs caps and the OTA's own output
     - medium
     - load of ~2 pF per side in ``loop``; OTA at ~1.0 mA
     - ``residue`` power_mw at typical; ``loop`` and ``residue`` with that load at every corner
     - handled: power_mw 1.64 at typical (CI run of bf49cfe, OTA core extracted); loop_pm and
       residue_error met at every corner with that load (CI run of d2dde97, drawn cells extracted)
   * - R10
     - CI time had no budget (40 whole-stage mismatch samples)
     - medium
     - a core-second budget for the whole of ``.ci/run`` (finding C1); each bench's cycles cut to what
       its figures need
     - ``.ci/run`` prints each bench's core-seconds and the sum
     - handled: see C1
   * - R11
     - bootstrapped-switch stress over vdd at fast with over-range input
     - medium
     - Abo-Gray style protection in ``shira_bootsw``; ``residue`` prints stress_v over the run
     - ``residue`` stress_v at fast; the ``switch`` block bench's per-device s_m* figures; a scratch
       whole-stage run at fast with the switch's nodes saved (design notes)
     - handled by a row of ``signoff/shira.toml`` (switch_stress, 1.65 V, the VGS limit of the 1.2 V
       devices in the SG13G2 Process Specification, sections 2.1 and 2.2), which also takes the MDAC's
       boosted vcm and feedback switches: 1.566 V at fast on the schematic (the feedback switches'
       gate against the bottom plate at turn-off) and 1.491 V at worst over the nine crossings
       (``doc/crossings.md``). The input switches alone reach 1.42 V at fast, over vdd for tens of
       picoseconds at clock edges (design notes)
   * - R12
     - the 13-point grid can't fail residue_range; the function row hangs on the sign of a 0.1 mV error
     - medium
     - ``mismatch`` reads the residue at each found threshold +-1 mV; missed_points counts wrong
       decisions and residues more than 10 mV off
     - ``mismatch`` residue_peak_mv (40 samples at slow); unit tests of the post scripts
     - handled: residue_peak_mv at most 310.4 (row 500), threshold_error_mv at most 31 (row 60), 40
       samples at slow (CI run of 11eb994); the bisection's own bounds are the found threshold +-1 mV
   * - S1
     - plain switches at mid-supply barely conduct at 1.08 V, slow, cold
     - high
     - feedback and vcm DAC switches bootstrapped; plain TGs only where caps are small or accuracy is
       not needed, each sized for slow
     - ``switch`` fbron_ohm and fb_gate_off_v at slow; ``residue`` at slow
     - handled: fbron_ohm 180 at slow, fb_gate_off_v 3 mV; residue error at slow 0.178 mV (CI run of bf49cfe)
   * - S2
     - the residue is read after the next stage has sampled it
     - high
     - every read at 48.4 ns of the conversion, before p2e falls at 48.5 ns
     - ``residue``, ``tone``, ``startup``, ``mismatch`` decks (read time in each)
     - handled for the benches; the model (not built yet) must read at the same instant
   * - S3
     - the start-up row can pass with a dead OTA
     - high
     - ``startup`` alternates +-0.4 V (ideal residues +-0.3 V, D = +-1) and counts a conversion right
       only with the ideal decision and a residue within 1 mV
     - ``startup`` cycles at every corner; unit test of a dead stage
     - handled: cycles 3 typical, 4 slow, 3 slow_hot, 3 fast (CI run of bf49cfe); the deck stops after four right
       conversions in a row, and a shorter last run counts as never settled
   * - C1
     - the CI budget can't be met by the tolerance alone
     - medium
     - each deck at the loosest tolerance that keeps its figures (residue and startup at reltol 2e-4
       with chgtol 3e-14); start-up that ends once decided; the drawn core's own bench on the merged
       extraction; one deck a mismatch sample (17 stage conversions, its 2 mV bisection's bounds being
       the threshold +-1 mV points). The threshold search on the comparators in their stage context was
       tried and not taken
     - ``.ci/run`` core-seconds; the tolerance runs in the design notes
     - handled: the CI run of d2dde97 took 5,816 core-seconds and 1066 s on 8 cores, 24.8 mean residue
       runs against the budget of 30 (finding N1) and within the 30 minutes (those of 384d1d3, 16dd71c,
       020b9ef and f2f65e0 28.6, 23.8, 24.2 and 22.7 runs). The mismatch deck at
       reltol 2e-4 with chgtol 3e-14 (1.5x faster, 22 of 24 thresholds equal in 12 samples at slow)
       made the difference: mismatch 1,779, tone 1,298, residue 1,217 core-seconds. The earlier budget
       of 12,000 core-seconds had stayed out of reach after four attempts on a slower host (14,248 in
       the CI run of 11eb994)
   * - M1
     - an ideal model passes the model agreement row (settling and offsets are invisible at the read
       instant)
     - high
     - ``model_fit`` also compares three earlier instants of the amplify phase; the residue offset from
       its own deck; a test with an ideal model
     - ``model_fit`` max_diff_mv and the diff at 28, 31 and 35 ns; ``tests/test_model_bench.py`` (an
       ideal model on recorded transistor samples)
     - handled at the read instant, open before it: max_diff_mv 0.032 at typical (CI run of fb1f0b3); the ideal model
       misses the early instants by 221, 21.3 and 0.99 mV, but the fitted one still by 145, 12.3 and
       0.43 mV at 28, 31 and 35 ns (same run), as the next stage's held sample pulls the
       output toward the previous residue at the start of p2 and the model starts from 0
   * - M2
     - the overlap-add can't clip and the back-end word wraps at +Vref
     - high
     - the ideal back-end clamps its word to 0..511
     - ``logic`` cases at +-Vref, +-0.6 V and +-0.7 V (1.4 Vref) with the word clamped; the model's
       full-scale tone reaches the clamp at its peaks
     - handled: logic failures 0 over 18,369 checked samples, three parameter sets (CI run of fb1f0b3)
   * - M3
     - boost-loop stability on the extracted core seemed unmeasurable
     - low
     - none needed: the loop bench's node injections and replica booster need only node access, so the
       probed nets keep their labels in the drawn core
     - ``loop`` boost_pm_deg and boost_speed_ratio on the extracted core at every corner
     - handled: boost_pm_deg 54.4 typical, 50.4 slow, 59.2 slow_hot, 47.2 fast and boost_speed_ratio 1.13
       to 1.19 on the extracted core (CI run of bf49cfe), against 51.6 deg and 1.29 at least on the
       schematic: extraction costs margin at fast, still above the 45 deg and 1.0 rows
   * - M4
     - a self-checking logic bench that rebuilds its expectation with the same latency can't see an
       off-by-one; unknowns after reset
     - high
     - independent 10-bit quantisation, valid flag, reset of the back-end model, input delays in the
       flow
     - ``logic`` failures and reset_unknowns; the logic fault ``align_delay_off_by_one``; the flow's
       input delays for dhi and dlo (``flow/constraint.sdc``)
     - handled: failures 0, reset_unknowns 0 (CI run of fb1f0b3); the fault gives 3,988 failures;
       scratch copies with one register left unreset gave 4 to 74 unknowns
   * - M5
     - the .noise estimate comes out low if integrated only to the loop's -3 dB frequency
     - medium
     - integrate from 1 kHz to at least 20 beta f_u with the switch noise, referred to the residue,
       called an estimate
     - ``model`` noise_uv (sampling and amplify parts), integrated 1 kHz to 20 GHz
     - handled: an estimate, printed at each corner: 389, 320, 416 and 367 uV rms at the residue at typical, slow, slow_hot and fast (at typical sampling 181, amplify 345; CI run of fb1f0b3)
   * - N1
     - the CI budget of 33 mean residue runs sat above the 2-core limit, and a slowdown of the residue
       bench from newly drawn cells divides out of the multiple
     - medium
     - budget 30 mean residue runs; each drawn block's cost to the residue run measured on one host,
       schematic against extracted, before it lands; the comparator's timing and hysteresis checks
       moved to their own deck outside CI (``benches/comp_timing.sp``)
     - ``.ci/run`` prints its core-seconds as mean residue runs (``scripts/bench_times.py``, with
       tests); residue runs side by side at typical and slow (design notes)
     - handled: the drawn MDAC network took 193.1 against 192.0 core-seconds at typical and 156.8
       against 156.9 at slow, the drawn comparators 192.7 against 206.0 at typical, so neither adds a
       measurable cost; the CI run of d2dde97 came to 24.8 mean residue runs (C1)
   * - N2
     - a narrower bisection window would blind threshold_offset, since the post script never checked
       that the upper bound decided 1 and the lower 0
     - high
     - the window stays at +-64 mV; the run fails when a converted bound's decision contradicts it
     - ``tests/test_mismatch_bench.py``: the post script with each of the four bounds contradicted,
       and the deck on its behavioural stand-in with a threshold 75 mV off (either comparator)
     - handled: all six cases fail the run; a threshold just inside the window still reads 63 mV
   * - N3
     - at ff, 1.08 V, 85 C no fold level saturates both the sink and the cascode at the swing bottom,
       and ota_gain (read at vcm) rewards a fold level that costs the swing ends
     - high
     - booster references from the half-OTA replica's fold nodes, whose cascode gates come from
       self-cascodes, so the fold nodes follow the fold devices' Vdsat; swing_gain_db and
       residue_error recorded at every corner and crossing; the loop deck prints vds - vdsat of the
       low side's sink and cascode and the high side's PMOS source and cascode at the swing point
     - ``loop`` at the four corners and the nine crossings, extracted (``make crossings``,
       ``doc/crossings.md``); ``residue`` at the same conditions
     - partly: ota_gain 80.74 dB at ff_hot_lo (76.47 before) and every loop row met at all thirteen
       conditions; the swing margins sit within 35 mV of zero at the hot low-supply corners;
       swing_gain_db fell by 0.5 to 0.8 dB at the cold corners (``signoff/pending``)
   * - N4
     - ``rshunt = 1e10`` is gmin by another name, and an unlabelled net that a deck probes inside a
       drawn cell becomes a new node that the bench's source holds alone
     - medium
     - rshunt dropped from both configurations after the merged extraction converged without it at
       every corner; every probed net labelled in the drawn cells; ``make extract`` fails when a deck
       names a net that the simulated netlist lacks
     - the ``ota`` and ``loop`` benches without rshunt at the four corners (design notes);
       ``scripts/probe_nets.py`` in ``make extract`` with ``tests/test_probe_nets.py``
     - handled: the earlier failure came from Magic's one instance a finger (the unmerged netlist still
       needs the transient fallback at slow), not from a net reached only through capacitors; the
       comparator decks ramp their sources from zero and need no rshunt either
   * - N5
     - schematic-against-extracted comparisons under mismatch compare two random draws, and the finger
       merge swapped junction area between the two ends of alternating fingers
     - medium
     - extraction judged without mismatch; the merge gives a finger drawn the other way round its
       drain junction on the merged source end
     - the comp bench without mismatch, schematic against extracted, at the four corners (design
       notes); ``tests/test_merge_fingers.py`` with fingers of both orientations
     - handled: the drawn comparator's thresholds sit 2 to 8 mV further out than the schematic's at
       typical, slow_hot and fast (2 mV in at slow), with offsets of 1.5 mV or less; the drawn
       junctions move them, not the wiring. The residue bench without mismatch gives 0.092, 0.188,
       0.070 and 0.155 mV on the schematic against 0.097, 0.178, 0.118 and 0.140 mV extracted (CI run
       of d2dde97)
