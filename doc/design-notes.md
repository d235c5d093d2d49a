# SHIRA design notes

We record each design failure met on the way, with its cause and its fix, newest last. Figures are
from the schematic (transistors and kit passives, estimated wire loads) unless a note says otherwise.

## Plain switches at mid-supply (slow corner)
- An sg13_lv transmission gate of 2u/2u, passing 0.54 V (vcm at 1.08 V) with gates at 0/1.08 V,
  measured 66 kOhm at ss and -40 C. This was a one-device ngspice check, run before any cell was
  drawn, and Vth is near 0.48 V there. A feedback or vcm DAC switch of that kind would leave the
  amplify phase unsettled.
- At the slow corner vcm is 0.54 V, so each half of a TG has only ~0.54 V of gate drive, near
  threshold after body effect.
- The fix makes the feedback switches and the vcm DAC switches in `shira_sc` NMOS with a bootstrapped
  gate. Their Vgs is ~0.8 vdd, kept under vdd with the ends up to 0.3 V apart.
- Small switches whose caps settle in p1 anyway stay plain TGs (comparator SC network, CMFB refresh,
  output reset). Each was shown to settle at slow.

## OTA, boosters, CMFB and bias
- Floating cascode line. The bias cell had an internal NMOS cascode line with no port, so the booster
  cascodes were off. The ibias net itself is now that line (vbnb).
- The loop bench railed, because DC paths of 1e13 Ohm times pA of leakage are volts. The bench-only DC
  paths are now 1e12 H inductors, open at the 1 kHz where T and beta are read.
- The gain read low by 6 dB at 30 Hz, because the off switches' subthreshold leakage lowers beta at
  very low frequency. T and beta are now read at 1 kHz, 40x below the dominant pole.
- A stand-in network gave 40 deg of loop margin at slow, because its plain feedback TG made a 32 MHz
  pole. The loop bench now uses the real `shira_sc` (bootstrapped feedback switch), which gives 80 deg.
- The boost-loop measure showed a false right-half-plane zero. A two-node product counted the cascode's
  Cgs feed-forward as loop gain. The measure is now the return ratio of the booster's transconductance,
  with injections at the cascode source and gate plus a replica booster.
- The boost loops had 26 to 42 deg and 0.8x the main loop's speed, because the boosters' inner poles
  sat at 400 to 700 MHz. Short, small mirrors and cascodes, 40 uA tails and 60 fF output caps gave
  52 to 58 deg and 1.28 to 1.37x.
- The booster currents were off. DIBL ran the L = 1 tails 60% over, and a PMOS mirror sat in triode
  (38 dB). The tails are now sized at their working Vds, and the booster cascodes have separate lines
  (vbnb, vbpb).
- The gain at slow_hot was 76.8 dB, under the 78 dB row, because NMOS at 0.14 V Vds has an Early
  voltage near 0.7 V. L = 1 fixed fold sinks, a weak-inversion input pair and stronger boosters raised
  it to 81.65 dB.
- The operating-point check read 0 for any error, because `vecmax(vector(a,b))` is not valid ngspice.
  It now uses explicit compares, checked with a copy of the deck given a -50 mV CM offset (op_ok = 0).
- The CM error was -30 mV and 100 V/us at typical, because the large PMOS sources pumped the vbp line in
  each step. We added 2 pF from vbp to vdd. Decoupling vbcm and vbn too made it -145 mV at slow, and
  those caps were removed.
- The CMFB was slow to recover from a railed start (20% a cycle with Cr = Cs/2). The fix is Cr = Cs.
- beta is 0.25 to 0.32 in place of the planned 0.40, because the input pair adds ~0.4 pF per side. We
  kept it, since beta f_u is still >= 83 MHz at slow_hot against the 67 MHz settling budget.

## Comparators, DAC control, phase buffers
- Hysteresis. An SR latch of NAND gates straight on the latch outputs loaded them by its state, so the
  comparator repeated its last decision. Equal inverters now sit on both latch outputs, followed by a
  one-stage SR driver with keepers. The driver is also 140 ps faster at slow than a NOR latch of three
  gate stages.
- The latch inputs went above vdd. Top plates reset to vdd took the latch reset's common-mode kick
  (+0.2 to 0.3 V). We added a cap from the top plates to q2 (Ccm). A peak of vdd + 80 mV at the start
  of p2 remains at fast and slow_hot (open).
- The thresholds were 9 to 18% high, with a mismatch sigma of ~25 mV. The latch kick recovered through
  unequal switch resistances while the input and reference switches were still on. The SC network's
  switches now open at clkc's rise, and the latch fires two inverters later (clkd).
- At slow the decision came after p2 (1.75 ns), because the latch input common mode was too low with
  the top plates reset to vcm. They are now reset to vdd with Ccm.
- A systematic threshold error of about -12 mV remains at typical and fast, within the 60 mV row. It is
  probably the p1 switches' charge injection at the two reference levels (open).
- The q2 edges took 175 ps at slow with Ccm on q2, and the DAC gates came 629 ps after q2. We fitted
  larger q2 inverters (126 ps) and NOR3 drivers (499 ps).
- ngspice reads `let x = (a > b)` as a redirect, so the decks use `gt` and `lt`.

## Bootstrapped switch, MDAC network, load
- Shield device over vdd. With the gate discharged through a shielded path to vss, its middle node
  fell before the gate (1.58 V across the shield). The gate now discharges into the boot cap's bottom
  plate.
- The gate-to-bottom-plate voltage reached 1.37 V, because a strong bottom-plate pull-down (4u) outran
  the gate. The pull-down is now 1u, with a 2u shield.
- The bottom plate went 0.23 V below vss at turn-on, because the gate's charge came out of the floating
  cap pair. We fitted a weaker PMOS to the gate, a stronger precharge PMOS and 40 fF of MIM ballast on
  the bottom plate.
- A "starter" NMOS from the input to the bottom plate lifted it before the gate (1.44 V). It was
  removed.
- A 6 fF cap on the PMOS gate node held the switch on into p2 (40 to 150 mV residue errors). It was
  removed, and the switch bench now checks the gate 1 ns after turn-off and the held level.
- With a 2u bottom-plate device the gate was still at 1.84 V 1 ns after turn-off at fast. The device
  is now 0.5u. At slow the gate is still near 1.0 V 1 ns after ck falls. This is open. The bottom-plate
  sampling instant is set by the top-plate switch and the residue benches meet their rows, but the
  margin is thin.
- The switches were undersized. The input switch at 8u gave 195 Ohm at slow (123 Ohm at 12u), and the
  feedback and vcm switches at 6u gave 250 Ohm (~180 Ohm at 8u).
- Stress over vdd at fast (stress_v 1.42 V against 1.32 V) appears in short transients at the clock
  edges. The phase buffer's outputs themselves overshoot to ~1.35 V there (open).

## Whole stage
- The first whole-stage run took 76 s a 50 ns cycle, because `tran 20p` capped the internal step at
  20 ps. With `tran 0.1n T 0 0.5n` a cycle now takes about 20 to 22 s (about 570 PSP transistors with
  the load). That is still 4x over the plan's 5 s.
- No operating point was found at slow, and at typical only slowly (~40 s of failed gmin and source
  stepping). Floating capacitor nodes and latches caused it. The decks now ramp the supplies and
  references from zero in the first 5 ns and count the first conversions as warm-up (residue 3,
  tone 8).
- The fixture first fed a 20 uA current into the load's vcmi port. `shira_load` now has its own
  `shira_bias`, as a real next stage would.
- The held-sample SFDR was 56 dB at slow_hot. The inputs tracked through the 4u top-plate switches to
  vcmi (0.6 to 0.8 ns with 1 pF, signal-dependent). A 16u differential top-plate switch xp-xn raised it
  to 73.5 dB.
- The held-sample SFDR was 53.5 dB at slow. The conversion right after one near a threshold
  (+-0.1425 V in) carried +-5.5 mV, in both signs and at the same places of the record.
  - Attempt 2, 8 warm-up conversions in place of 3, moved it only to 55.8 dB.
  - Attempt 3 found the cause, in a tone run at slow with the switch gates and boot-cap nodes saved.
    An input near a threshold gives the largest residue (+-0.2 to 0.25 V). With the output side above
    ~0.63 V at the end of p2, the boosted feedback switch of that side stayed on through the next p1.
    Its boot circuit's pull-down (XMFP7, 0.5u) lost to the device tying the cap's bottom to the output
    (XMFP9, 1u, gate still boosted). With the bottom plate held above ~0.45 V, the shield device
    XMFP13 (gate at vdd) cut off the gate's discharge. The gate stayed at 1.4 V, and Cf's bottom plate
    was tied to the output while it sampled (6 to 13 mV of tracking error). The vcm DAC switch's boost
    circuit had the same sizes and was slow to turn off with vcm on it.
  - The residue bench did not show it. Each of its points follows one at the opposite end of full
    scale, which pulls the stuck side's output down in p1.
  - The fix sets the pull-down to 1u and the tie to 0.5u in all three boost circuits (the ratio of
    shira_bootsw). The switch bench now prints fb_gate_off_v, the gates 3 ns after q2 falls with the
    outputs held at vcm +- 0.25 V. At slow it reads 1.57 V before and 3 mV after.
  - The tone at slow is now 84.6 dB (schematic, `signoff sim` of the tone bench on the changed cell).
    The over-range point of the residue bench had 28.7 mV of error at slow for the same reason (not
    one of the measured points) and now has 0.15 mV.
- After that fix the residue error at slow was 0.5 mV, from 0.3 mV. The first measured point was still
  in the start-up tail of the supply ramp. At slow the output CM was at 0.36 V in the second warm-up
  conversion, and the CMFB halves its error each cycle. The residue bench now gives three warm-up
  conversions in place of two (R3), and the error at slow is 0.184 mV
  (`signoff sim signoff/shira.toml residue --corner slow`).
- signoff notes that the residue, mismatch and tone runs reach their first operating point only by
  ngspice's transient fallback (open). At t = 0 the supplies and references are at zero, but the input
  sources sit at vcm. Starting the inputs from zero with the supplies would give a plain zero solution.
  The warm-up conversions cover the start, but the note stands until the decks are changed.
- CI time is past an hour (open). The CI run of 945349b took 4597 s on 8 cores. The benches took
  3890 s of it (40 mismatch samples of 23 conversions, 18898 core-seconds, 550 s the longest), and the
  planted fault's residue rerun took 704 s. A 50 ns cycle takes about 20 to 22 s of one core, against
  the plan's 5 s. Earlier runs took 4615 s (94009a1) and 5126 s (81ccc37).
- The residue, tone and startup decks printed empty figures at first, because ngspice's
  `meas ... find v(a,b)` takes no node pair ("no such vector"). The decks now form difference vectors
  (`let vres = v(voutp) - v(voutn)`) before the measures, and the post script refuses a sample line
  without its values.

## Sign-off
- The CI run of 81ccc37 failed (SIGNOFF FAIL). Two stretch rows (OTA gain at slow_hot, model SNDR) had
  been added to `signoff/pending`. A stretch row gates nothing, so nothing failed under them, and
  signoff demands that such a pending row be removed. A scratch configuration had shown the verdict
  staying OPEN with them, but it had not run the rows under those keys. The two rows are now gone from
  the pending list. The stretch miss is printed by `signoff run` as a note and stated in the README.
- A clean-clone CI with only the system's Python on PATH stopped at once, because Debian's Python
  refuses `pip install` outside a virtual environment (PEP 668). `.ci/run` now retries with
  `--break-system-packages`, as CI runs on a throw-away machine.

## Bootstrapped-switch stress at fast (R11, open)
- stress_v is 1.42 V at fast (vdd 1.32 V), against the plan's rule that no terminal pair of a
  bootstrapped-switch device exceeds vdd. We located it with a scratch whole-stage run at fast and
  with the per-device figures of the `switch` block bench (`make block B=switch CORNER=fast`). The
  scratch run used inputs of 0, +-0.6 and +-0.5 V differential and 20 ps steps, and saved the four
  input switches' nodes. Its deck was not kept. The block bench gave these figures at fast:

  | device | stress (V) |
  |---|---|
  | XM9 and XM6b | 1.41 |
  | XM5 and XM6a | 1.39 |
  | XM4 | 1.35 |
  | XM3 and XM13 | 1.34 |
  | XM10 | 1.33 |

- Three terminal pairs set it, each at a clock edge:
  - At turn-on, XM4 gate-drain (p - g) reaches 1.42 V. q1's rising edge kicks p to 1.38 V through
    XM5's and XM6a's gate overlap while g dips 20 mV below vss. It is above vdd + 50 mV for at most
    16 ps an edge.
  - At turn-off, XM9 and XM6b gate-source (g - bb) reach 1.41 V. XM7 pulls the bottom plate down
    faster than the gate follows through the 0.4u XM4 and the shielded discharge path. XM13's source
    (x) can't fall below bb, so XM13 conducts only once bb has fallen. It is above vdd + 50 mV for up
    to 92 ps an edge.
  - At turn-on, XM5 and XM6a (ck - p, ck - bb) reach 1.39 V. The gate's charge comes partly out of the
    floating cap pair, and bb, with p, undershoots vss by up to 70 mV. It is above vdd + 50 mV for up
    to 144 ps.
- We tried these sizes on the block bench at fast:
  - XM7 0.7u lowers g - bb to 1.345 V but leaves the gate at 92 mV 1 ns after turn-off (25 mV with
    1u), which is worse at slow.
  - XM4 0.6u moves XM5 and XM6a to 1.42 V.
  - XM13 4u or XM10 1u change nothing by more than 10 mV.
- Not fixed. Every pair is a coupling transient of the 100 ps clock edges, and no single size moves
  them all under vdd. Whether 1.42 V for tens of picoseconds is harmless to the sg13_lv oxide needs
  the kit's reliability limits. Those are not in the kit's text files on this machine, so it is not
  claimed.
- Second attempt (switch block bench at six corners, scratch copy, not taken). We drove the
  bottom-plate pull-down through rppd (two pull-downs, XM7 through 76 kOhm and a late XM7h through
  100 kOhm, with a 0.15u PMOS to start n7's rise). We also widened XM4 to 1u, slowed XM5's gate through
  31 kOhm and added a cascode XM13b (gate on tb) above XM13. The largest device pair fell as follows:

  | corner | before (V) | after (V) |
  |---|---|---|
  | fast | 1.415 | 1.343 |
  | ss_cold_hi | 1.420 | 1.349 |
  | ff_pass_wcs | 1.416 | 1.344 |

  That is still over vdd (1.32 V) by about 25 mV for up to 150 ps. The switch got worse elsewhere.
  Its on-resistance at slow rose from 127 to 135 ohm, and the gate left 1 ns after turn-off rose
  from 67 to 110 mV at typical and from 45 to 64 mV at ss_cold_hi. The residue bench's error_mv was
  0.166 mV at fast and 0.199 mV at slow (0.164 and 0.181 as drawn). The scratch run also showed that
  XM13's gate-drain (g - x) sits at 1.16 V through the whole on phase at slow, which XM13b fixes.
- In the whole stage the phase buffer's q1 and q1b themselves overshoot the rails at their edges
  (about 1.345 V at fast, q1 down to -64 mV at slow). The residue bench's stress_v takes the switch's
  clock terminals from q1 and q1b, so it can't reach vdd through `shira_bootsw` alone. The phase
  buffer's output stage must be fixed first.

## Settling tail and start-up common mode (slow, schematic)
- After the main settling, the residue of +-0.5 V still creeps by about 45 uV over the last 4.4 ns of
  p2 and ends 0.17 to 0.18 mV beyond 2 Vin - D Vref. The output CM is 113, 61, 33, 18, 10 and 6 mV
  above vcm at the read instant of conversions 3 to 8 after the supply ramp.
- We searched with a scratch deck at slow (alternating +-0.5 V, 0.05 ns steps, the stage's CM, bias and
  reference nodes saved) and compared runs at conversions 7 and 8, in steady state:
  - References. 0.5 Ohm in place of the bench's 50 Ohm moved the creep from 44.5 to 42 uV. The
    reference error at the read instant is 0.2 uV, and it is 0.8 mV at 30 ns.
  - Boost loops. Twice the boosters' compensation cap (slower boost loops) moved the creep from about
    46 to 44 uV. A boost doublet would grow when the boost loops slow, so it is not one.
  - Common mode. The output CM is not steady within p2. It rises by about 11 mV from 30 ns to the read
    instant (1.8 mV over the last 4.4 ns), with the CMFB's control node rising 1.1 mV over the same
    4.4 ns. The differential creep follows the residue's sign (+44 uV for +0.5 V, -45 uV for
    -0.5 V). The CM drift turns into a differential error through the unequal operating points of the
    two output sides (+-0.25 V). The bias lines move by only 33 uV in that time.
- About 45 uV of creep and 0.18 mV of static excess remain at the read instant, inside the 1.0 mV
  residue row and the plan's 0.2 mV settling share. On the extracted OTA core (the same scratch deck,
  the core from its layout) we saw 41 and 38 uV of creep at conversions 7 and 8, 0.18 to 0.20 mV of
  excess and the same CM rise (1.6 to 1.7 mV over the last 4.4 ns). This was not changed, and the
  residue bench now prints the output CM at the read instant. An attempt to hold the bias lines with
  200 pF and .ic values broke the operating point and is not counted.
- Start-up CM tail, not the CMFB's (scratch copy, schematic CMFB with the extracted OTA, residue bench
  at slow). We tried a CMFB whose 200 fF sense caps are reset between vcm and vbcm in each p1, with the
  outputs and cmfb tied there and no refresh caps, so no charge is carried from cycle to cycle.
  - It left the tail in place. The output CM was 96, 56, 30, 15 mV above vcm at conversions 3 to 6,
    against 147, 85, 43, 25.
  - It moved the steady CM to 15 to 25 mV below vcm (the reset switch's charge on cmfb). error_mv was
    0.184 against 0.178.
  - The tail comes from elsewhere, and the bias start-up from the ramp is the next suspect. The CMFB is
    unchanged.
  - The tone bench needs its 8 warm-up conversions. With 3, sfdr_db fell from 82.4 to 65.0 dB at slow
    and from 96.5 to 94.4 dB at fast.
- Start-up CM tail, found (scratch probe decks at slow, one change at a time). The SC CMFB holds the
  output CM as charge on cmfb, and with its refresh caps equal to its sense caps each refresh removes
  half of that charge's error. From the zero state cmfb and the gates it drives start at 0 V, while the
  bias settles only by conversion 3. vbcm in p1 is 0.061, 0.088, 0.308 and 0.350 V at conversions 0 to
  3, and the NMOS boosters are railed until conversion 2, so the CMFB enters conversion 3 about 160 mV
  off.
  - Refresh caps three times larger (a scratch edit of the drawn CMFB) made the decay about 0.3 a
    conversion (theory 0.25), so the memory is the CMFB's charge. That cost 1 mV of residue error.
  - vcmi held by a bench source changed nothing.
  - Presetting cmfb alone to vbcm in p1 left 55 to 63 mV at conversion 3, because the 4u reset
    switches of `shira_sc` at ss and -40 C let the OTA's p1 current lift the outputs 116 mV above vcm.
    Presetting cmfb and the outputs until conversion 3 removed the tail (10.5, 8.2 and 1.7 mV at
    conversions 3 to 5).
  - A power-on preset cell (an RC pulse of a 1 pF cap_cmim and rhigh, gating in each p1 a 4u switch
    from cmfb to vbcm and a 16u TG from each output to vcm) cut the tail to 39.6, 13.2, 4.6 and 4.2 mV
    at conversions 3 to 6 at slow. error_mv read 0.195 mV at slow (0.181 as drawn), 0.146 at fast
    (0.164), 0.069 at typical and 0.065 at slow_hot. The 0.181 of the drawn stage was flattered by the
    tail, because its worst point (-0.4167 V) read -199 uV once settled in a longer run.
  - Not taken. With the preset cell the start-up figure at slow stayed at 4 cycles, and the tone bench
    gave these figures (sfdr_db in dB):

    | tone bench | typical | slow | slow_hot | fast |
    |---|---|---|---|---|
    | preset cell, 3 warm-ups | 83.11 | 65.23 | 70.90 | 93.37 |
    | as drawn, 8 warm-ups | 91.37 | 82.44 | 85.34 | 96.53 |

    So it would not shorten any bench, and a pulse from the supply ramp fails with a slow ramp.

## Bench start and CI time
- Operating point through the transient fallback. The inputs sat at vcm and the bias currents at 20 uA
  while the supplies were at zero, so gmin and source stepping failed ("Transient op started"). Every
  source now ramps from zero with the supplies (`benches/stage_sources.sp`), the tone input through a
  ramped B-source, so the operating point is the zero solution. The mismatch command treats the
  fallback message as a failed run.
- The tone deck failed at first, because ngspice's parameter expressions have no `pi`. The deck now
  gives the number.
- Tolerance. Each deck was compared against itself at reltol 1e-4 (`signoff sim` of a copy of the deck
  with only its `.option` line changed). CPU seconds are user plus system on a shared machine.

  | deck | corner | reltol | figure | CPU s |
  |---|---|---|---|---|
  | residue | slow | 1e-4 | error_mv 0.182 | 733 |
  | residue | slow | 2e-4 | 0.183 (worst point moved 5 uV) | 563 |
  | residue | slow | 5e-4 | 0.191 (one point moved 20 uV), too loose | 431 |
  | residue | fast | 1e-4 | 0.138 | 842 |
  | residue | fast | 2e-4 | 0.131 (7 uV) | 597 |
  | residue | fast | 5e-4 | 0.121 (17 uV), too loose | 507 |
  | tone | slow | 1e-4 | sfdr_db 84.32 | 852 |
  | tone | slow | 2e-4 | 84.36 | 660 |
  | tone | slow | 5e-4 | 84.20 | 541 |
  | tone | fast | 1e-4 | 97.43 | 908 |
  | tone | fast | 2e-4 | 97.16 (0.27 dB) | 848 |
  | tone | fast | 5e-4 | 94.51 (2.92 dB), too loose | 590 |
  | mismatch search, seeds 1 to 3 | slow | 1e-4 | hi/lo 0.1305/-0.1295, 0.1195/-0.1235, 0.1355/-0.1145 V | 96, 141, - |
  | mismatch search, seeds 1 to 3 | slow | 2e-4 | seed 1 lo -0.1305 (one 1 mV step), seeds 2 and 3 equal | 111, 117, 114 |

  Residue and tone take 2e-4. The mismatch decks stay at 1e-4, because seed 1's low threshold sits on
  a search step and flips by the 1 mV resolution, and the gain is only 1.1x.
- Mismatch draws follow the netlist order. The kit draws every device's mismatch by agauss from one
  seeded stream, so a deck with the comparators alone gave them other draws than the stage does (98
  of 120). With the draw order made equal, the comparators alone still found other thresholds than the
  stage (3 and 7 mV for seed 2), so the rest of the stage around them matters.
  - The threshold search now runs on the stage without its next stage, as the first instance of its
    deck. Its draws then equal those of the points deck, where the next stage is drawn after the
    stage.
  - For seeds 1 to 3 every bisection step and both thresholds equalled those of the single whole-stage
    deck (difference 0 mV), and residue_peak_mv moved by 0.01 mV at most.
  - `benches/mismatch.py` refuses decks that don't begin with the stage.
- Comparator memory (open). On seed 1 the high comparator decided 1 at 0.1295 V after a -0.167 V
  conversion, though the search had decided 0 at 0.130 V. The single whole-stage deck shows it too, so
  it is at least 1 mV of history in the comparator, not the bench.
- Start-up ends once decided. The deck stops after four right conversions in a row (two of each sign)
  or at 25, and the post script counts a last right run shorter than four as never settled. With the
  bias currents now ramped too, the figure at slow is 4 cycles (3 before).
- CI time over the budget (open). The start is defined, the tolerances are set, the start-up is shorter
  and the mismatch bench is split, but the 40 mismatch samples still take most of CI (the figures of
  the CI run are in the README). Each sample needs 15 conversions of the stage for the search and 11 of
  the stage with its next stage for the points (3 of them warm-up, for the common-mode start-up tail).
- CI time, second attempt (22,240 core-seconds in the CI run of bf49cfe). We measured where ngspice's
  time goes on the stage alone (6 conversions at typical, `rusage all`).
  - 90% is loading the matrix, the PSP devices' evaluation, at about 3.4 Newton iterations a time
    point.
  - Of the ~394 time points of a conversion about 300 lie within 1 ns of a clock edge (p1's rise, p1e,
    p1 and p2's edges, p2e and p2's fall). The rest are held to 2 a ns by the 0.5 ns maximum step.
  - The iterations of that deck (reltol 2e-4, gear) change with the options as below. The default
    chgtol is 1e-14. chgtol is the charge floor of the truncation-error test, so it loosens the small
    device charges first.

    | option | iterations |
    |---|---|
    | as run | 10,257 |
    | maximum step 2 ns | 9,642 |
    | no maximum step (ngspice then takes the 0.1 ns print step) | 14,721 |
    | gear order 3 or 4 | no change |
    | trap | 7,968 |
    | chgtol 1e-13 | 5,847 |
    | chgtol 1e-12 | 4,144 |

  Each deck was then compared against its own run at reltol 1e-4 (the extracted core, `signoff sim` of
  scratch copies run 6 to 14 side by side, so processor seconds are loose):

  | deck | corner | options | figure | CPU s |
  |---|---|---|---|---|
  | residue | slow | reltol 1e-4 | error_mv 0.178 | 641 |
  | residue | slow | 2e-4, chgtol 1e-12 | 0.227, too loose | 213 |
  | residue | slow | 2e-4, chgtol 1e-13 | 0.180 | 302 |
  | residue | slow | 2e-4, chgtol 3e-14 | 0.181 (3 uV) | 444 |
  | residue | slow | trap, 2e-4, chgtol 3e-14 | 0.175 (3 uV) | 289 |
  | residue | fast | reltol 1e-4 | 0.170 | 740 |
  | residue | fast | 2e-4, chgtol 1e-12 | 0.256, 2 missed points, too loose | 212 |
  | residue | fast | 2e-4, chgtol 1e-13 | 0.143 (27 uV), too loose | 327 |
  | residue | fast | 2e-4, chgtol 3e-14 | 0.164 (6 uV) | 498 |
  | residue | fast | trap, 2e-4, chgtol 3e-14 | 0.156 (14 uV, a gain-like slope of -14 to +20 uV across the sweep), too loose | 330 |
  | tone | slow | reltol 1e-4 | sfdr_db 82.61 | 911 |
  | tone | slow | 2e-4, chgtol 1e-13 | 82.01 (0.6 dB), too loose | 340 |
  | tone | slow | 2e-4, chgtol 3e-14 | 82.34 | 548 |
  | tone | fast | reltol 1e-4 | 96.99 | 1005 |
  | tone | fast | 2e-4 (as run) | 96.53 in the CI run of bf49cfe | - |
  | tone | fast | 2e-4, chgtol 1e-13 | 98.00 (1.0 dB), too loose | 359 |
  | tone | fast | 2e-4, chgtol 3e-14 | 95.07 (1.9 dB), too loose | 600 |
  | startup | slow, fast | reltol 1e-4 | cycles 4, 3 | 158, 162 |
  | startup | slow, fast | 2e-4, chgtol 3e-14 | 4, 3 (settled residues within 7 uV) | 96, 97 |
  | mismatch search, seeds 1 to 6 | slow | reltol 1e-4 | hi/lo 0.1225/-0.1225, 0.1155/-0.1195, 0.1155/-0.1355, 0.1205/-0.1195, 0.1305/-0.1195, 0.1145/-0.1195 V | - |
  | mismatch search, seeds 1 to 6 | slow | trap, 1e-4 | seed 2 lo, seed 4 lo and seed 6 hi one 1 mV step off, too loose | about 2/3 of gear |
  | mismatch search, seeds 1 to 3 | slow | 1e-4, chgtol 1e-13 | seed 2 hi 0.1195 (4 mV off), too loose | 1.8x faster a sample |
  | mismatch points, seeds 1 to 3 | slow | 1e-4, with the next stage | residue_peak_mv 253.17, 265.26, 271.60; residue_error_mv 0.250, 1.811, 2.596 | 363 a sample |
  | mismatch points, seeds 1 to 3 | slow | 1e-4, no next stage | 253.18, 265.25, 271.62; 0.258, 1.833, 2.615 | 270 a sample |
  | mismatch points, seeds 1 to 3 | slow | 2e-4, chgtol 3e-14, no next stage | 253.17, 265.25, 271.62; 0.257, 1.837, 2.617 | 225 a sample |

  We took residue and startup at reltol 2e-4 with chgtol 3e-14, and the mismatch points without the
  next stage at 2e-4 with chgtol 3e-14. The architecture's mismatch bench is the whole stage, seeded,
  and the residue bench is the one that adds `shira_load`. `signoff/ota.toml` now simulates the merged
  extraction as `signoff/shira.toml` does. Its four loop runs take 28 to 35 core-seconds each, from
  about 300, with the same 86.20, 90.17, 81.61 and 91.76 dB. We kept tone at 2e-4 and 8 warm-ups, and
  the search at reltol 1e-4 and gear.
- CI time, third attempt, a cheaper threshold search. The kit draws in netlist order, so with the phase
  buffer and both comparators first in `shira_stage` a deck of only those three takes the same draws
  for them. Seeds 1 to 3 were run at slow.
  - The whole-stage search in that order found 0.1305/-0.1295, 0.1195/-0.1235 and 0.1355/-0.1145 V.
    The three blocks alone found 0.1305/-0.1305, 0.1225/-0.1305 and 0.1365/-0.1145 (3 and 7 mV off
    for seed 2, as the first attempt saw).
  - The stage without its OTA and CMFB (OTA and CMFB last) found 0.1065/-0.1355, 0.1235/-0.1365 and
    0.1075/-0.1355, against 0.1065/-0.1355, 0.1235/-0.1355 and 0.1065/-0.1355 (two thresholds one
    1 mV step off). It took a fifth less time a sample.
  - Neither is taken, and the stage's order is unchanged.
  - The search is 15 conversions of the stage at reltol 1e-4, about 10 core-seconds each with 8 runs
    side by side. The 40 samples' searches alone therefore take about 6,000 core-seconds, and the
    residue, tone, startup and loop benches about 5,600 more at their loosest tolerances. The 10,000
    budget is out of reach without a threshold search that takes fewer whole-stage conversions than a
    bisection of 1 mV does.
- CI time, fourth attempt, one deck a mismatch sample (`benches/mismatch.sp`). The bisection now takes
  six steps of 2 mV in each +-64 mV window, so the two bounds it ends on are the found threshold +-1 mV,
  and the search has already converted both. Only the four sweep points were left for a second deck,
  and they now follow in the same run. A sample takes 17 conversions at reltol 1e-4, where it took 15
  at 1e-4 and 11 at 2e-4 (3 of those warm-up). We compared seeds 1 to 6 at slow with the CI run of
  ec7b115 (the same circuit as fb1f0b3). The processor seconds are not like for like. The one-deck
  runs went 5 side by side with 2 to 4 other simulations on the machine, and the two-deck runs 8 side
  by side in CI:

  | seed | thresholds (V), one deck | thresholds (V), two decks | residue_peak_mv | residue_error_mv | processor s |
  |---|---|---|---|---|---|
  | 1 | 0.122 / -0.122 | 0.1225 / -0.1225 | 254.23 / 253.17 | 0.235 / 0.257 | 126 / 181 |
  | 2 | 0.116 / -0.120 | 0.1155 / -0.1195 | 264.12 / 265.25 | 1.885 / 1.837 | 122 / 177 |
  | 3 | 0.116 / -0.136 | 0.1155 / -0.1355 | 272.61 / 271.62 | 2.613 / 2.617 | 116 / 181 |
  | 4 | 0.120 / -0.120 | 0.1205 / -0.1195 | 260.13 / 259.27 | 2.175 / 2.267 | 124 / 175 |
  | 5 | 0.130 / -0.120 | 0.1305 / -0.1195 | 259.53 / 260.31 | 1.654 / 1.651 | 117 / 184 |
  | 6 | 0.114 / -0.120 | 0.1145 / -0.1195 | 268.34 / 267.34 | 1.912 / 1.929 | 127 / 197 |

  Every threshold is within 0.5 mV of the two-deck search. residue_peak_mv moves by up to 1.1 mV,
  because the points at threshold +-1 mV now lie on the search's 2 mV grid. A threshold that is at the
  edge of its window leaves a bound that no step converted, so the deck converts that bound at the
  end. The deck's known-answer test runs it on a behavioural stand-in of the stage, with one threshold
  inside its window and one beyond it.
- The deck's known-answer test failed twice while it was written. A stand-in stage whose comparators
  and residue followed the input directly read the next conversion's input at the read instant,
  because the deck steps the input at 27 ns. The stand-in now holds its input at the end of p1e, as
  the stage does. Hard-switched behavioural sources then stopped the transient ("Timestep too small"),
  and the deck's own log check caught it. The stand-in's decisions are now tanh steps 50 uV wide.
- Start-up CM tail, vcmi. We tried a quarter-size vcmi decoupling cap in `shira_bias` (XCV 18u in place
  of 36u, residue bench at slow, scratch copy). vcmi settled faster, but the output CM stayed at 143,
  84, 43 and 25 mV above vcm at conversions 3 to 6 (146, 85, 43 and 25 as drawn). So vcmi does not set
  the tail either, and the cap is unchanged.
- CI stopped in `make extract` once `signoff/ota.toml` named the merged netlists as its extraction
  (`extracted = ...merged.spice`). `signoff extract` on that configuration wants those files, which
  only the merge after it writes. `make extract` now runs on `layout/extract.toml`, the drawn cells
  alone, and both sign-off configurations name the merged netlists.
- CI after these attempts took the figures below (core-seconds, and seconds for the whole run),
  against 12,000 and 30 minutes. Other simulations shared the machine during the first run. The
  second has the model, logic and flow benches in, and the third the one-deck mismatch sample.

  | | clean clone of f933efe | clean clone of fb1f0b3 | clean clone of 11eb994 |
  |---|---|---|---|
  | total core-seconds | 15,432 | 15,544 | 14,248 |
  | total seconds | 3337 | 2550 | 2388 |
  | mismatch | 9,286 | 8,373 | 6,835 |
  | tone | 3,035 | 2,596 | 2,737 |
  | residue | 2,252 | 2,190 | 2,246 |
  | startup | 395 | 374 | 382 |
  | the two loop benches | 307 | | |
  | loop | | 148 | 154 |
  | ota | | 148 | 156 |
  | model, with its fault's four runs | | 978 | 954 |
  | model_fit | | 470 | 494 |
  | flow | | 99 | 116 |
  | logic | | 3 | 4 |

- The one-deck mismatch sample saved 15% in CI (171 core-seconds a sample against 202), not the 35%
  that the comparison above suggested. The two figures came from different loads. With 8 runs side by
  side every run takes more processor time. Samples 1 and 2 took 171 and 162 core-seconds in the CI
  run of 11eb994, and 133 and 113 when run alone one after the other afterwards. The other benches also took 2 to 10% more than in the run
  before. The budget stays out of reach. The tone bench still needs its 8 warm-up conversions (with 3,
  sfdr_db fell to 65 dB at slow even with the start-up CM tail removed), and no tolerance looser than
  each deck's present one keeps its figures.

- The comparators' thresholds come out on a few values across seeds (the low one at -0.1195 V for
  four of six seeds), and one step of the bisection flips with the integration method. The decision
  near a threshold depends on more than the input (the memory noted above). This is open and not yet
  traced.

## Drawn OTA core
- Finger width. The first drawing used other fingers than the schematic (15, 5 and 12.5 um). LVS
  matched, since it compares total width, but the model depends on the width of a finger. The
  extracted fold sinks carried 528 uA in place of 466 uA, the CMFB sinks were cut off and the outputs
  sat at 0.09 V. Each finger now equals the schematic's w/ng.
- LU.a (n-well tie within 20 um). PMOS rows were too far from a tie, and an ntap strip now sits between
  each pair of PMOS rows.
- LU.b (a substrate tie within 20 um of every part of an NMOS diffusion). `Block` put ptap1 strips only
  above and below a block's NMOS rows. That left parts of the middle three of the five fold-sink rows of
  `shira_ota` (10 um fingers) and the top of the m1/m2 row of `shira_boost_p` (drawn twice in
  `shira_ota`) out of reach. The kit's deck flags only a diffusion with no part within reach, so
  signoff's DRC passed them. `tied_rows` in `layout/draw.py` now adds a ptap1 strip between two NMOS
  rows wherever a part would otherwise lie more than 19.5 um from every strip. That puts two more strips
  among the sinks and one above the booster's tail device, and `shira_ota` becomes 176.83 um tall
  (172.03 before). Only `shira_ota` and `shira_boost_p` changed. The loop bench at typical moved by at
  most 0.03 deg (boost_pm_deg 56.31 against 56.28).
- Swing point at slow. With the added ptap1 strips, Magic lists the core's devices in another order,
  some with source and drain swapped. The loop deck's operating point with the outputs held at +-0.25 V
  then failed at slow in every stepping, on the same circuit that converged before. The deck's nodeset
  put the outputs at vcm. It now puts them at the swing point, which the operating point at vcm also
  converges from. At typical, slow_hot, fast and the nine crossings, where both nodesets converge, the
  loop bench's figures agree to four digits, except two swing margins at slow_hot that moved by 0.02
  mV. At slow the swing gain is 88.51 dB, as on the layout without the strips.
- Beta read upside down. The loop bench reads beta in closed loop, where v(outp) is only about 1/T of
  the probe, so 2 fF from the OTA-side output track to the opposite input made beta read -0.034. The
  inputs moved to the far end of the track band from the outputs (0.003 fF left).
- The boost-loop phase margin at fast was 43.6 deg (schematic 51.6), because of wiring on the PMOS
  boosters' inner nodes. Their tracks now run next to the devices at 1.2 um pitch, with 0.5 um straps
  and the d2, m1 and m2 rows adjacent (f1 from 20 to 13 fF, d2 from 19 to 10 fF). That gives 47.1 deg.
  Shorter gate jumpers raised boost_speed_ratio at typical from 1.07 to 1.18.
- Operating point at slow on the extracted core. Every stepping failed at -40 C, while the same netlist
  without its wiring caps converged. The fix is rshunt = 1e10 in both configurations.
- The loop bench read its saturation margins and the OTA current from device operating points by
  name, which an extracted netlist renumbers ("no such device"). It now takes drain-source voltages
  from node voltages, against the 0.1 V Vds,sat that the sizing allows. The OTA current line is gone
  (idd_ua stays).

## Range crossings
- OTA gain is 76.5 dB at ff, 1.08 V, 85 C, bcs (open, in `signoff/pending`). The boosters hold the
  fold nodes at vrefn and vrefp, which `shira_bias` makes from 20 uA through rppd. That level follows
  the resistor corner, while the weak-inversion fold devices' Vdsat grows with temperature, and no
  sign-off corner is both hot and bcs. At that crossing the fold nodes sit at 0.115 V and
  vdd - 0.116 V, against a Vdsat of 0.152 V (NMOS sinks) and 0.163 V (PMOS sources).
  - We tried longer XRN and XRP (34 to 40 um, 26 to 32 um) in a scratch copy. They gave 79.6 dB there
    but raised the residue error at slow from 0.18 to 0.52 mV (the high-side PMOS cascode deeper in
    triode while the start-up CM is still high), because a resistor shifts the level most at wcs.
  - The fix in view is a reference that follows Vdsat, from a replica of the fold device at its own
    current density.
- Second attempt at that crossing (scratch copy, loop bench at the four sign-off corners and the nine
  crossings, residue at typical, slow and fast, not taken).
  - With ideal references at ff_hot_lo, vrefn at 0.13, 0.15 and 0.17 V gave 79.9, 82.9 and 84.5 dB,
    while vdd - vrefp from 0.13 to 0.17 V moved the gain by only 0.4 dB, so the NMOS side sets it. A
    booster reference that moves away from the vbcm replica's own fold node also shifts the output CM
    by about 1.1 mV a mV.
  - So vrefn and vrefp became the fold nodes of the vbcm replica itself, with the replica's cascode
    gates from NMOS and PMOS self-cascode stacks on 10 uA mirrors (about 24 uW more). vrefn then
    followed Vdsat (0.12 V cold, 0.14 to 0.15 V hot), and ota_gain at ff_hot_lo rose from 76.47 to
    80.68 dB. Every loop row was met at twelve of the thirteen corners, and residue_error was 0.090,
    0.175 and 0.163 mV at typical, slow and fast.
  - It failed at ss_cold_hi. There the loop bench's operating point did not converge (gmin and source
    stepping failed, and the transient fallback settled with the outputs 0.11 V apart, op_ok 0). Its
    PMOS stack's width traded that corner against ss_pass_bcs (4.5u loses ss_cold_hi, 5u loses
    ss_pass_bcs). It also cost boost_pm at fast (46.2 against 47.18 degrees, row 45) and 1.2 dB of gain
    at slow.
  - Whether the lopsided state is a second operating point or only the solver's start was not found,
    so the change was not taken then.
- Third attempt at that crossing (the same references, committed as c472b1e and reverted after its CI
  run). The lopsided state was the solver's start. The loop deck's `.nodeset` put the fold nodes at
  0.13 V from the rails, where the new references sit 0.10 to 0.15 V from them. With the guess at 0.12
  and 0.10 V ss_cold_hi converged (92.10 dB) and ss_pass_bcs lost its operating point instead. With no
  guess for the fold nodes every corner converged, and every loop row was met at the four sign-off
  corners (on the extracted core 86.43, 89.02, 81.93 and 91.84 dB, boost_pm 46.20 degrees at fast)
  and at the nine crossings (80.68 to 92.10 dB, `doc/crossings.md`). The residue bench gave 0.117 mV at
  ss_cold_hi and 0.165 mV at ff_hot_lo (0.094 and 0.261 before).
  - The CI run of c472b1e (13,956 core-seconds, 2596 s) ended with spec in error and exit 2. residue_error (0.090, 0.175, 0.073 and 0.163 mV)
    and sfdr (91.31, 82.27, 84.92 and 96.79 dB) were met, but two runs gave no value.
  - Mismatch sample 26 at slow. After conversion 4 its simulation no longer advanced, with no error
    in its log, so the low threshold's steps read stale decisions and ran to the window's edge. The
    post script then found no residue point at 1/12 V and failed the run, as it should. The deck
    itself does not check that each stop was reached.
  - The model bench at slow. Its amp deck failed at its first time point ("Timestep too small",
    trouble with node ibias), in gear and in its trap fallback.
  - Neither cause was found in the time left, so the references and the loop deck went back to their
    former state and the row stays open. With the bias of c472b1e the PMOS fold sources at the cold
    corners sat 5 to 7 mV under the loop deck's 0.1 V mark (src_margin, reported and not gated), which
    cost 1.2 dB of gain at slow.
  - Earlier variants are kept in the record. vrefn taken straight from the self-cascode's middle node
    tracked Vdsat best but left the output CM 21 mV low at ff_hot_lo, because the replica's cascode was
    in triode when hot. A 5 uA stack gave 75.4 dB. XMRNC in 11 um fingers (ng=6) moved vrefn 17 mV
    lower, so a layout of that device must keep its fingers or be simulated again.
- Fourth attempt, taken: the references of c472b1e, with the two failures of its CI run found.
  - Mismatch sample 26 at slow had not stalled. ngspice took a time point 19 fs short of the 227 ns
    breakpoint for the breakpoint itself, so `stop when time = t` never fired, and the run went on to
    its end with the input of conversion 4. Every later step read the last time point. The mismatch
    deck's stops are now `time > t`, deleted once fired, and the deck checks where it stopped and
    voids the run with an error line when a stop was missed. The startup deck had the same pattern
    (a missed stop there only costs run time) and has the same fix.
  - The model bench's amp deck lost its first time point because its 1e6 and 1e12 H DC paths sat in
    series with ideal sources. At the first step (about 1e-14 s) L/h is about 1e20, next to those
    sources' unit entries, and the linear solve loses its precision. "Trouble" was reported even at
    nodes tied to ideal sources (vss, dmidb), inductors of 1 H or less passed at every failing case,
    and 10 H or more failed at some corner. Each DC path is now two 1 mS transconductors and a 1e6 F
    capacitor (1e12 H), whose large term sits on its own diagonal. The deck runs gear at every
    corner, and the trap fallback, its step-method file and the deck's `.nodeset` are gone.
  - The loop deck keeps its guess on the outputs, inputs, cmfb, booster outputs and tail. With no
    `.nodeset` at all its operating point failed at ss_cold_hi on the extracted core and at typical
    on the schematic ("trouble with node ibias"), and its transient fallback meets the same inductor
    problem. The fold nodes and the bias lines get no guess. A gyrator version of its DC paths let the
    fallback run through, but to a wrong state (79.15 dB where 86.4 dB is right), and was not taken.
  - vrefp further from vdd (XSP0 3.5u in place of 4.5u) cost boost_pm at fast, 44.66 deg against the
    45 deg row. The PMOS boosters' mirror at L = 0.3 (2.4u, from 4u at L = 0.5, drawn to match) moves
    its pole up and gives 47.39 deg.
  - On the extracted core every loop row is met at the four corners and the nine crossings
    (`doc/crossings.md`). residue_error_mv is 0.088, 0.176, 0.073 and 0.162 at typical, slow,
    slow_hot and fast (0.094, 0.181, 0.089 and 0.164 before), startup 3, 4, 3 and 3 cycles, and the
    bias alone, ramped from zero in a scratch deck, reaches its operating point to six digits at all
    thirteen conditions.
  - swing_gain_db fell at the cold corners by 0.5 to 0.8 dB (88.45 dB at slow against 89.01) and rose
    hot (78.12 dB at ff_hot_lo against 74.76). The sink's and the cascode's Vdsat are nearly equal at
    every corner, so the equal-margin fold level is about half the stack's room at the swing bottom,
    0.14 V at 1.08 V both hot and cold. The replica puts the fold node at 0.12 V cold, which leaves
    the cold margins unequal (`signoff/pending`).
  - The boost loops reach 47.0 deg (ss_cold_hi) and 1.175 (ff_hot_lo) at worst on the extracted core,
    against the plan's goal of 55 deg and 1.3. More current in the boosters' cascode branches would
    lower the boosters' gain and with it ota_gain at ff_hot_lo (`signoff/pending`).
- At the cold crossings the first measured residue points still carry 60 to 120 mV of start-up CM,
  so the warm-up margin is thin there.
- Whole-stage transients ran 1.5 to 1.8 times slower on the extracted core. Magic writes one PSP
  instance for every finger, 390 transistors where the OTA's schematic has 57. In a clean-clone CI run
  of eee029b (stopped before its end) the residue bench took 775 to 932 core-seconds a corner and a
  mismatch sample 590 to 670, against about 560 and 343 on the schematic.
  - `make extract` now merges the fingers that share gate, bulk, source and drain nets, model, width
    and length into one instance with m (`layout/merge_fingers.py`), and `signoff/shira.toml`
    simulates that netlist. The capacitors are untouched.
  - The loop bench at typical gave the same figures within 0.04 dB and 0.03 deg (86.20 against
    86.23 dB of gain, 78.62 against 78.59 deg, boost 54.41 against 54.37 deg), in 37 core-seconds. The
    unmerged core's loop run at slow had taken 244.
  - `signoff/ota.toml` now simulates the merged netlist too. Its LVS and DRC still judge the drawn
    cells.

## Sign-off of the drawn core
- `signoff/ota.toml` failed its one row with "shira_bias, shira_sc has no layout yet". The loop bench
  also needs the bias and the MDAC network, and listing them as cells with `layout = ""` makes the row
  wait for their layout. They are now the row's fixtures, given to the simulations by
  `[spice] include`, and the configuration lists only the four drawn cells.
- The loop bench wrote no processor time, so CI's table showed its runs without core-seconds. It now
  calls `benches/post/cpu_time.py` as the other decks do. It took 33 core-seconds at typical with the
  merged core, and 363 for the drawn core alone on signoff's own unmerged extraction, before it took
  the merged one.

## Model, logic and flow
- The reset test was blind to an unreset output register. Counted only after reset's release, an
  unreset `out` is already known one clock later. `benches/logic/tb_reset.sv` now counts unknown bits
  at each clock from the first reset edge, with a reset shorter than the delay line (a longer one
  fills an unreset stage with known data). Scratch copies with one register left unreset gave 10
  (out), 20 (code delay), 4 (valid) and 74 (back-end pipe) unknowns.
- Residue offset against the back-end's code. v_os adds straight to the output code (the redundancy
  absorbs only the comparators' offsets), so the logic bench's non-ideal sets keep it at +-0.4 mV,
  under half a back-end code (1.95 mV of residue). An offset of 3 mV gave 3106 mismatches.
- In the flow, OpenSTA's `report_worst_slack` takes no corner here (STA-0562), and the metrics JSON
  gives the worst of both corners only. `flow/figures.tcl` now reads each corner's slack in the flow's
  final-report session, and `benches/flow.py` checks it against the JSON within 2 ps.
- The flow left a hold slack of 0.08 ns on an output at fast with a 0.1 ns hold margin, because routing
  took back part of the repair. With HOLD_SLACK_MARGIN 0.2, 0.19 ns is left.
- In the flow, `make -C $FLOW_HOME` runs the tools in ORFS's own folder, which leaves files there. The
  bench now runs `make -f $FLOW_HOME/Makefile` from its work folder.
- Model parameter deck `benches/model/amp.sp`. The transient failed at its first point with the loop
  deck's 1e12 H DC paths, and again from its own operating point. The deck now uses 1e12 H for the AC
  and noise runs, then `alterparam` and `reset` to 1e6 H and an explicit `op` before the transient.
  `.noise` saved no data under a `.save` list, so the list comes after the noise run.
- Comparator bisection deck. `let d = v > x` gives a value, not a comparison, in ngspice. The deck uses
  `gt`, with a known-answer test of the bisection. A p1 shortened to 14 ns moved the thresholds by 1 to
  2 mV, so the deck keeps the 24 ns p1 and shortens only the opening p2.
- The residue offset deck had not settled at slow after 4 conversions (1.89, then 0.107 mV), and the
  bench's check wants the last two within 0.1 mV. The deck now takes 5 conversions (0.107, 0.057 mV).
  With the MDAC network and the comparators drawn, the fifth conversion at slow still moved 0.112 mV
  (0.217, then 0.106 mV), against 0.043 mV with those cells as schematic, and the bench stopped. The
  start-up tail halves each conversion on both netlists, and the drawn cells convert more of it into
  the differential residue. The deck now takes 6 conversions (0.106, 0.047 mV, model_sndr 60.75 dB at
  slow).
- Sampled noise, as an estimate from `.noise`. Sampling gives 181 uV at the residue at typical (kT/C of
  1 pF gives 182 uV there). The amplify phase gives 345 uV, about twice the plan's, mostly flicker
  noise integrated from 1 kHz. The model's SNDR is still 60.3 dB at typical.
- Model at the early instants of p2 (open, no row). The fitted model misses the transistors by the
  figures below, against 0.053 mV at the read instant.

  | instant | fitted model (mV) | ideal model (mV) |
  |---|---|---|
  | 28 ns | 145 | 221 |
  | 31 ns | 12.3 | 21.3 |
  | 35 ns | 0.45 | 0.99 |

  At the start of p2 the next stage's held sample pulls our output toward the previous residue
  (-42.6 mV at 28 ns for Vin = 0 after a -0.5 V conversion), while the model starts each residue
  from 0. The DAC gates' 0.25 ns of delay adds to it. The fix in view is a model parameter for that
  share of the previous residue, from a step deck with a pre-charged load.
- The step of `benches/model/amp.sp` (from the amplify-state operating point) fails at its first time
  point ("timestep too small") by corner and method. Gear fails at fast, trap at slow, and both at none
  of the four corners. Small edits to `shira_bias` (a resistor 1 um longer) moved the failure between
  corners. An explicit `op`, a smaller first step, other DC-path inductances, gmin, a capacitor or a
  100 MOhm resistor on the bias input, and backward Euler did not cure it. The cause was not found.
  - For the figures, the command runs the deck with gear and, where gear's first point fails, once
    more with trap (`shira_model.amp_run`, tested). At typical both give tau 1.398 ns and
    sr 0.1876 V/ns.
- The step method was first passed to `amp.sp` as a sourced `*ng_script` file holding
  `option method=...`. ngspice ran it without error, but the option did not reach the following
  `tran`, and the run failed exactly as gear did. The fix is a `.csparam step_trap` in an included
  file, with the option set inline in the control block.
- Model fault (`tests/faults/mdac_dac_gates_swapped.patch`, D = 0 and D = -1 on each other's DAC
  gates). model_sndr catches it, with 14.4 dB at typical, slow_hot and fast. A slip in a block
  simulated from its layout changes nothing that is simulated, so the slip is in `shira_stage`.
  - At slow the offset deck stopped the bench ("not settled", 0.4989 then 0.5 V), and signoff counts a
    bench that gives no figure as no catch. The offset deck's last two conversions now need to agree
    within 0.1 mV or 1% of the residue, whichever is more. An offset of 10 mV or more ruins the
    model's figures at any precision.
  - Bias slips were tried first. Each either left T nearly unchanged or met the step deck's start
    failure above.

## Shunt on every node
- Both sign-off configurations had set `rshunt = 1e10`, because
  the extracted core's operating point failed at -40 C without it. That was Magic's netlist with one
  PSP instance a finger (390 transistors). We ran the merged netlist, which the configurations
  simulate, without rshunt (scratch copies of the configurations, `signoff sim`).
  - The drawn core's `ota` bench converged at all four corners through ngspice's own gmin stepping,
    with 86.23, 90.26, 81.65 and 91.79 dB against 86.20, 90.17, 81.61 and 91.76 with rshunt. The stage
    configuration's `loop` bench at slow gave the same figures.
  - The unmerged netlist at slow still needed the transient fallback for the loop deck's second
    operating point (dynamic and true gmin stepping and source stepping failed). A net reached only
    through capacitors would fail in both netlists, since the merge changes no net, so the cause was
    the solver's conditioning with 390 instances, not a hidden DC path.
  - The model bench's amplify step, which had failed at its first time point with gear at fast and
    with trap at slow, ran with gear at all four corners without rshunt (model_sndr 60.28, 60.77,
    60.08 and 60.42 dB).
  - rshunt is gone from `signoff/shira.toml` and `signoff/ota.toml`.
- The model bench's comparator deck (`benches/model/comp_thr.sp`) still set rshunt = 1e12 for the
  floating top plates at slow. Its sources now ramp from zero as the comparator bench's do, and the
  opening p2 that resets the threshold networks runs to 9 ns in place of 4 ns, so each bisection run
  takes 35.5 ns. At slow and fast (`signoff sim signoff/shira.toml model --corner slow,fast`) the
  offsets came out -3.5/+2.5 and -7.5/+4.5 mV against -2.5/-2.5 and -7.5/-0.5 mV before, and
  model_sndr stayed at 60.75 and 60.45 dB. The drawn comparator's own bench gives -0.6/+0.1 and
  -7.2/+4.0 mV at those corners (its threshold errors as offsets), so the fast corner now agrees with
  it better and the slow one a little worse, at the deck's 1 mV resolution. The deck now takes its
  circuit from the comparator bench's fixture (`benches/comp_fixture.sp`, with p1 from 10 ns), with
  the same offsets and SNDR at slow and fast.

## Device stress of the MDAC's boosted switches
- stress_v first covered the four input switches only. It now also covers the boost circuits of the
  vcm DAC switches and the two feedback switches in `shira_sc`, which are the input switch's circuit
  on other clocks. A row of the stage's configuration holds it to 1.65 V, the VGS limit of the 1.2 V
  devices in the SG13G2 Process Specification (Rev. 1.2, sections 2.1 and 2.2).
- The residue bench at fast (schematic, `signoff sim signoff/shira.toml residue --corner fast`) read
  1.566 V, against 1.42 V from the input switches alone. A scratch copy of that run with each
  device pair printed put it on the feedback switches' boost circuits, at 49.13 ns of the conversion,
  just after q2 falls. XMFP9's and XMFP6b's gate-source (gfp - bbfp) reaches 1.565 V and XMFP4's
  gate-drain (pfp - gfp) 1.554 V.
- The cause is the sizing that mended the feedback switch that stayed on into p1. XMFP7 pulls the
  bottom plate from the output level (up to 0.91 V at fast) to vss before the gate follows. The peak
  grows with the output level, 1.32 V after a low residue and 1.53 to 1.57 V after a high one. It
  stays under the 1.65 V row with 84 mV to spare, so the sizing is kept.

## Drawn MDAC network
- The top-plate switch row first had its straps inside the diffusion, so xn's strap ran beside the q1e
  gate strap. xn took 2.97 fF from q1e against 0.44 fF on xp, a differential charge at the sampling
  edge of about a millivolt of residue. The strap order xn, vcmi, xp still left 0.54 against
  0.37 fF, because the strap nearest the poly ends couples most. The sources and drains now go up to
  straps ordered vcmi, xn, xp, with the gate straps below the diffusion and a second vcmi strap above
  xp. That gives 0.375 and 0.374 fF, and 26.56 and 26.51 fF on xp and xn in all.
- gv carried 46 fF (the schematic estimated 5 fF), because the vcm switches sat at the sides on a
  110 um line. The DAC switches and the vcm boost circuit moved above the sampling caps, which gives
  17.7 fF.
- Clock tracks side by side coupled q2 to q2b by 30.7 fF and q1 to q1b by 23 fF. The bands and the
  bus now interleave them with vdd, vss and vcm (1.5 and 0.15 fF).
- Magic gives a transistor whose source and drain are one net the whole diffusion of that net as its
  source area. The top-plate dummies then carry 5.02 um2 on xp and 4.25 um2 on xn, though the drawn
  diffusion of the two nets is equal. Scratch residue runs at typical with that area made equal, and
  swapped, put its effect at about 18 uV of offset (error_mv 0.105 against 0.109 mV). The drawing is
  unchanged, and the extraction is simulated as Magic gives it (`signoff/pending`). The input pair's
  dummy in the OTA core gets the same treatment on tl, where all its terminals sit, so there it does
  nothing.
- The drawn network adds almost nothing to the residue run. Run side by side with the schematic
  (without its estimated wire loads), the extracted network took 193.1 against 192.0 core-seconds at
  typical and 156.8 against 156.9 at slow, with error_mv 0.109 and 0.124 mV, and 0.196 and 0.184 mV.
  beta fell from 0.303 to 0.297 at typical, and the OTA's gain stayed at 86.19 dB.

## Drawn comparator
- The first floorplan had one band with the units outboard and every track the full height, and it
  gave xa 27.6 fF. The decision took 717 ps at typical and 1067 ps at slow, against 350 and 601 ps on
  the schematic (the budget is 800 ps at slow), at about 18 ps a femtofarad on xa. The switch network
  now sits above and the latch below, sharing only clkd and the supplies, so each track serves one
  net, and the latch units sit on the axis under their tracks.
- q2 ran beside bin only, which gave -16 mV of offset, because q2 falls while the bottom plates float.
  Every clock and supply now has a track on each side of the axis (or one on it), and no clock runs
  beside another.
- clkd starts the regeneration, so 0.1 fF more from clkd on xb than on xa cost 9 mV. clkd now runs on
  twin tracks 1.8 um off the axis, and the crossings are drawn below their rows, away from the reset
  row's clkd strap.
- The cross-coupled gates first crossed at gate levels +1 and -1, where they had other neighbours, and
  gave -3.5 to -5 mV. They now twist at the axis (an M2 jog one side, an M3 Z the other, alternating
  by row). A free level between the twisted straps saved 47 ps.
- Single vss and vdd tracks put vss straps beside na in four rows and vdd beside nb in one. That
  0.14 fF imbalance cost 3 mV, and the rails beside clkd made 19 of its 32 fF. Twin supply rails now
  run at the band's edges.
- The kit's cmim PCell insets TopMetal1 by up to 0.315 um on small caps, so a plate bar at the MIM's
  base failed TM1.a. The bar now starts 0.35 um up.
- Without mismatch the extracted comparator's thresholds moved outward by up to 8 mV at typical and
  fast and inward by 2 mV at slow (117.55/-120.48 mV against 110.47/-111.45 mV at typical). The
  extracted devices with every wiring cap removed already gave 116.82/-115.60 mV, so the drawn
  junctions move it, not the wiring. The offset, (thr_hi + thr_lo)/2, is -1.5 to -0.4 mV. With the
  finger merge that keeps each end's junction (finding N5), the comp bench on the extraction gives
  117.31/-120.00, 124.39/-124.88, 119.51/-121.46 and 117.80/-120.97 mV at typical, slow, slow_hot and
  fast (threshold_error_mv 7.69, 0.61, 5.49 and 7.20); the merge of before had moved them by up to
  0.5 mV (the pair's drain na had 1.325 um2 of junction in place of 0.95).
- The comparator bench's operating point no longer needs rshunt. Its sources now ramp from zero as
  the stage decks' do, so the operating point is the zero solution, and the thresholds at typical
  came out as before (110.47 and -111.45 mV).
- The decision time at slow on the extraction is 788.1 ps against the 800 ps budget (600.6 ps on the
  schematic), and 957.5 ps to the dhi and dlo pins (`benches/comp_timing.sp`). The margin is thin and
  is recorded, not gated.
- The drawn comparator adds nothing measurable to the residue run. The residue bench at typical with
  the MDAC network extracted took 192.7 core-seconds with the comparators extracted and 206.0 with
  them as schematic, run side by side (error_mv 0.096 and 0.103 mV).

## Mismatch deck: early bounds and tolerance
- Two of six samples at slow (`signoff sim signoff/shira.toml mismatch --corner slow --samples 6`)
  printed residue_error_mv of 365 and 354 mV. In both the high threshold lay within 1 mV below
  125 mV, so conversion 1, the bisection's first step at 0.125 V, stayed a bound, and its residue
  was read while the supply ramp's start-up tail still pulled the output (0.115 V against 0 for
  D = +1). residue_peak_mv reads the same conversions, so the residue_range row read a conversion
  that no settled stage would give. The decisions of conversion 1 are sound (the comparators take
  no bias), and the earlier samples had simply not landed on it. The deck now converts again at the
  end any high-threshold bound that conversion 1 or 2 tested, as it does for a window edge, and the
  post script's check that each bound decides as the search took it holds for the new conversion.
  The two samples then gave 1.19 and 1.17 mV, at 18 conversions in place of 17.
- The mismatch deck ran at reltol 1e-4, because 2e-4 alone had moved a threshold by one step of the
  earlier 1 mV bisection. We compared reltol 1e-4 with reltol 2e-4 and chgtol 3e-14, the residue
  bench's tolerances, on 12 samples at slow (`--samples 6` and `--samples 6 --seed 1`, run side by
  side in two work trees). 22 of the 24 thresholds came out equal. Sample 10004's low threshold moved
  by one 2 mV step (-0.142 to -0.144 V) and sample 10006's high one by two (0.116 to 0.120 V).
  residue_peak_mv moved by 4 mV in sample 10004 and by 0.01 mV or less elsewhere. A sample took 40 to
  48 core-seconds against 62 to 74. The two moved thresholds show the comparators' decision within a
  few mV of a threshold depending on more than the input (the comparator memory noted above), so
  the tolerance changes which side of that band a step lands on. The rows have 30 mV of margin (worst
  threshold 29 mV against 60, residue_peak 306 mV against 500), so the deck takes the looser
  tolerance for the CI budget.
- The CI run of 16dd71c (clean clone, 8 cores) took 5,803 core-seconds and 1073 s, which `.ci/run`
  prints as 23.8 mean residue runs against the budget of 30: mismatch 1,779 (44 a sample), tone 1,298,
  residue 1,217, model 542, model_fit 245, startup 219, the drawn comparator's bench 155, loop 90, the
  drawn OTA core's bench 80, flow 62. That host is faster than the one of the CI run of 11eb994 (a
  residue run took 243 core-seconds on average against 449), which is why the budget counts in
  residue runs.
- The CI run of 384d1d3 gave the same `values.csv` in 1219 s and 6,505 core-seconds, 28.6 mean residue
  runs (mismatch 2,285, tone 1,567, residue 1,137), and that of 020b9ef 24.2. The residue runs and
  the long benches share the machine differently from run to run, so the multiple moves by about a
  sixth. It stayed within the budget of 30 in all three, and in that of f2f65e0 (22.7 runs, 1046 s,
  the same `values.csv` and model parameters as 384d1d3).

## Results table
- The README's table first showed the device-voltage row as a fault's name with no value.
  `scripts/results_table.py` read the [[spec]] rows of a configuration until the end of the file, so
  the [[fault]] entries after switch_stress overwrote its name. It now ends a row at the next table,
  with a test.

## Schematic against extraction, without mismatch
- The residue bench at the four corners with every drawn cell as schematic (`signoff sim
  signoff/shira.toml residue --schematic`, the MDAC network and the comparators without their
  estimated wire loads) gave error_mv 0.092, 0.188, 0.070 and 0.155 mV at typical, slow, slow_hot and
  fast, against 0.100, 0.179, 0.117 and 0.138 mV on the extraction in the CI runs of 16dd71c and 384d1d3, and
  power 1.670 mW at typical against 1.684. No sweep point was missed on either.
- stress_v on that schematic reached 1.628 V at fast, 22 mV under the 1.65 V row, against 1.489 V on
  the extraction. Without wiring capacitance the feedback switches' boot nodes move faster at q2's
  falling edge. The row judges the extraction, but a schematic copy of the MDAC network (the switch
  block bench, the range crossings before the drawn cells) sits close to the limit at fast.
