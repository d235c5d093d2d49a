# Range crossings

The four sign-off corners (typical, slow, slow_hot, fast) hold supply and temperature together in the
pairs that stress the stage most. Before the corners count as closed, each block's shortest bench runs
once at the other combinations that the ranges allow (supply 1.08 to 1.32 V, -40 to 85 C): slow devices
cold at high supply, fast devices hot at both supply ends, the skewed device corners at low supply, and
the passives against the transistors. The crossings are not part of CI.

## Corners

The corners are in `benches/crossings.toml`, which includes the locked `signoff/shira.limits.toml` and
adds its own `[[corner]]` entries. signoff accepts this, and `signoff sim benches/crossings.toml BENCH
--corner NAME` judges the included rows at those corners as it does at the sign-off ones. Because
`--corner` replaces each row's own list of corners, the rows that the limits file restricts to typical
(function_typical, power) or to the slow corners (the stretch row ota_gain_slow_stretch) are printed at
the crossings too. They are not binding there and are left out of the tables below.

| corner | devices | supply (V) | temperature (C) | res, cap, hbt | what it stresses |
|---|---|---|---|---|---|
| ss_cold_hi | ss | 1.32 | -40 | wcs | switch stress and latch inputs above vdd with slow devices |
| ff_hot_lo | ff | 1.08 | 85 | bcs | least Vds headroom for the weak-inversion devices |
| ff_hot_hi | ff | 1.32 | 85 | bcs | fast devices hot, at high supply |
| sf_hot_lo | sf | 1.08 | 85 | typical | skewed devices, hot |
| sf_cold_lo | sf | 1.08 | -40 | typical | skewed devices, cold |
| fs_hot_lo | fs | 1.08 | 85 | typical | skewed devices, hot |
| fs_cold_lo | fs | 1.08 | -40 | typical | skewed devices, cold |
| ss_pass_bcs | ss | 1.08 | -40 | bcs | slow devices with the smallest caps and resistors (least phase margin, weakest switch boost) |
| ff_pass_wcs | ff | 1.32 | -40 | wcs | fast devices with the largest caps at high supply (most switch stress) |

One command runs the `loop`, `comp`, `switch` and `residue` benches at every corner above, one
ngspice a core, and leaves every run's deck and log under `build/crossings/` with signoff's table of
row verdicts in `build/crossings/spec/table.md`:

    make crossings JOBS=4

The configuration simulates the drawn cells (the OTA core, the MDAC network and the comparator) from
their merged extraction, as `signoff/shira.toml` does, and every other block from its schematic. It
also holds the device-voltage row (switch_stress, 1.65 V). Both come from `benches/stage_shared.toml`,
which `signoff/shira.toml` includes too. At the crossings the `comp` bench runs the comparator's timing
deck, which repeats the threshold bisection, so every comparator figure stays under one bench name.

## Results

The tables below come from one `make crossings JOBS=8` run of the circuits of commit 371d410 (the
extracted netlists of `make extract`), tabulated by `scripts/crossings_tables.py build/crossings`
from each run's printed figures. signoff judged the included rows there, and every binding row is met
at every crossing. Each block works at every crossing: no wrong decision, no missed sweep point,
every operating-point check passed. The figures at the four sign-off corners are those of CI, in the
README and the datasheet.

### Residue bench (whole stage)

| figure | row | ss_cold_hi | ff_hot_lo | ff_hot_hi | sf_hot_lo | sf_cold_lo | fs_hot_lo | fs_cold_lo | ss_pass_bcs | ff_pass_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| error_mv | residue_error <= 1.0 | 0.264 | 0.189 | 0.242 | 0.149 | 0.166 | 0.149 | 0.103 | 0.216 | 0.094 |
| missed_points | function <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| overload_error_mv |  | 0.05275 | 0.06486 | 0.03857 | 0.07507 | 0.08201 | 0.06082 | 0.06843 | 0.1309 | 0.03748 |
| overload_missed |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| out_cm_mv |  | 88.96 | 7.29 | 6.886 | 15.26 | 54.84 | 10.82 | 52.47 | 70.99 | 20.14 |
| power_mw |  | 1.844 | 1.568 | 1.997 | 1.508 | 1.473 | 1.501 | 1.457 | 1.472 | 1.876 |
| stress_v | switch_stress <= 1.65 | 1.489 | 1.22 | 1.491 | 1.218 | 1.214 | 1.228 | 1.222 | 1.216 | 1.49 |

### Loop bench

| figure | row | ss_cold_hi | ff_hot_lo | ff_hot_hi | sf_hot_lo | sf_cold_lo | fs_hot_lo | fs_cold_lo | ss_pass_bcs | ff_pass_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain_db | ota_gain >= 78 | 92.34 | 80.74 | 83.13 | 82.01 | 89.37 | 81.27 | 89.46 | 89.56 | 91.76 |
| pm_deg | loop_pm >= 60 | 80.1 | 77.61 | 76.69 | 79.26 | 78.48 | 79.15 | 78.7 | 75.79 | 79.89 |
| boost_pm_deg | boost_pm >= 45 | 47.04 | 62.17 | 58.62 | 62.72 | 52.89 | 61.69 | 52.45 | 51.34 | 48.48 |
| cm_pm_deg | cm_pm >= 45 | 90.99 | 87.09 | 87.74 | 88.01 | 86.99 | 87.43 | 86.28 | 86.53 | 91.56 |
| boost_speed_ratio | boost_speed >= 1.0 | 1.329 | 1.199 | 1.204 | 1.25 | 1.264 | 1.241 | 1.266 | 1.24 | 1.325 |
| swing_gain_db |  | 91.76 | 78.01 | 82.54 | 78.74 | 88.43 | 78.35 | 88.49 | 88.6 | 91.17 |
| swing_sink_margin |  | 0.01908 | -0.01286 | -0.01089 | -0.0007428 | 0.01588 | -0.007436 | 0.01477 | 0.01742 | 0.01505 |
| swing_cascode_margin |  | 0.1754 | -0.01041 | 0.1086 | -0.02029 | 0.05605 | -0.01452 | 0.0559 | 0.05589 | 0.1763 |
| swing_psource_margin |  | 0.0009895 | -0.03503 | -0.02549 | -0.03501 | -0.01042 | -0.03457 | -0.01027 | -0.01068 | 0.00024 |
| swing_pcascode_margin |  | 0.1797 | -0.003961 | 0.108 | -0.0003453 | 0.06297 | 0.001004 | 0.06591 | 0.06765 | 0.1728 |
| op_ok |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sat_margin |  | 0.3652 | 0.2929 | 0.4096 | 0.2809 | 0.2393 | 0.265 | 0.1902 | 0.189 | 0.4326 |
| src_margin |  | 0.01725 | 0.02833 | 0.03819 | 0.02715 | 0.007716 | 0.0271 | 0.006849 | 0.006186 | 0.01865 |
| out_cm_err_mv |  | -8.967 | -8.802 | -9.425 | -9.309 | -7.919 | -9.032 | -7.764 | -7.942 | -8.248 |
| beta |  | 0.2997 | 0.2722 | 0.2605 | 0.299 | 0.287 | 0.3072 | 0.2909 | 0.2787 | 0.2903 |
| t_db |  | 81.87 | 69.44 | 71.45 | 71.53 | 78.53 | 71.01 | 78.73 | 78.46 | 81.01 |
| loop_ugf_mhz |  | 139.4 | 102.3 | 108.6 | 98.1 | 137.7 | 97.65 | 138.3 | 148.5 | 133.9 |
| cm_t_db |  | 67.21 | 36.83 | 33.34 | 52.52 | 62.6 | 45.53 | 57.96 | 64.48 | 51.51 |
| idd_ua |  | 1588 | 1663 | 1720 | 1610 | 1558 | 1599 | 1543 | 1559 | 1607 |

### Comparator bench (the timing deck, `benches/comp_timing.sp`)

| figure | row | ss_cold_hi | ff_hot_lo | ff_hot_hi | sf_hot_lo | sf_cold_lo | fs_hot_lo | fs_cold_lo | ss_pass_bcs | ff_pass_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| thr_hi_mv |  | 117.8 | 115.8 | 116.1 | 117.6 | 122.4 | 117.8 | 118.8 | 124.1 | 118.3 |
| thr_lo_mv |  | -118.8 | -122.9 | -127.1 | -121.9 | -123.2 | -121.2 | -119.8 | -124.6 | -121.2 |
| threshold_error_mv |  | 7.202 | 9.155 | 8.911 | 7.446 | 2.563 | 7.202 | 6.225 | 0.855 | 6.713 |
| wrong_decisions |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| delay_ps |  | 439.4 | 460.5 | 331.5 | 599.9 | 613.9 | 594.7 | 594.1 | 793.2 | 286.3 |
| dout_ps |  | 546.2 | 589.3 | 422.2 | 738.1 | 749.5 | 738.6 | 733.5 | 955.1 | 361.9 |
| dac_delay_ps |  | 656.2 | 633.3 | 458.5 | 800.8 | 801.1 | 847.6 | 840.4 | 989.3 | 455.7 |
| bbm_ps |  | 79.6 | 68.3 | 42.8 | 84.6 | 96.8 | 106.4 | 118.3 | 144.8 | 45.8 |
| q2gate_ps |  | 301.3 | 288.8 | 204 | 373.9 | 379.5 | 388.4 | 391.8 | 469 | 205.9 |
| kick_fc |  | 1.085 | 0.5786 | 0.3232 | 0.8239 | 1.006 | 0.784 | 1.009 | 1.003 | 0.6301 |
| static_ua |  | 0.01191 | 0.4658 | 0.5854 | 0.1579 | 0.02244 | 0.1142 | 0.01516 | 0.2063 | 0.05292 |
| edge_ps |  | 96.62 | 94.63 | 72.63 | 113 | 104.6 | 133 | 122.4 | 131 | 70.07 |
| skew_ps |  | 50.6 | 50.33 | 35.68 | 60.78 | 61.56 | 70.67 | 69.51 | 80.7 | 34.7 |
| gate_max_v |  | 1.418 | 1.153 | 1.405 | 1.153 | 1.159 | 1.157 | 1.162 | 1.163 | 1.41 |

### Switch bench

| figure | row | ss_cold_hi | ff_hot_lo | ff_hot_hi | sf_hot_lo | sf_cold_lo | fs_hot_lo | fs_cold_lo | ss_pass_bcs | ff_pass_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| ron_ohm |  | 69.81 | 102.3 | 73.3 | 119.2 | 116.8 | 106.6 | 102 | 130 | 61.6 |
| ron_or_ohm |  | 71.17 | 104.4 | 74.21 | 122.1 | 120.5 | 108.9 | 104.9 | 134.6 | 62.55 |
| ron_lo_ohm |  | 57.66 | 84.18 | 65.03 | 94.16 | 86.14 | 86.76 | 77.76 | 93.39 | 53.04 |
| ron_mid_ohm |  | 63.43 | 92.66 | 69 | 105.7 | 100.1 | 96.02 | 88.94 | 110 | 57.14 |
| ron_hi_ohm |  | 69.81 | 102.3 | 73.3 | 119.2 | 116.8 | 106.6 | 102 | 130 | 61.6 |
| stress_v |  | 1.42 | 1.161 | 1.408 | 1.156 | 1.181 | 1.184 | 1.18 | 1.196 | 1.416 |
| gate_off_v |  | 0.04481 | 0.1249 | 0.04065 | 0.812 | 0.7848 | 0.2548 | 0.2016 | 0.789 | 0.0309 |
| off_err_mv |  | 2.717e-06 | 2.072e-05 | 5.559e-05 | 1.75e-05 | 7.093e-06 | 1.262e-05 | 2.749e-06 | 9.033e-06 | 2.518e-05 |
| boot_vgs_hi_v |  | 1.219 | 0.9893 | 1.205 | 0.9992 | 0.996 | 0.9938 | 0.9909 | 0.9877 | 1.217 |
| boot_vgs_lo_v |  | 1.199 | 0.9667 | 1.182 | 0.9775 | 0.9747 | 0.9721 | 0.9696 | 0.966 | 1.197 |
| fbron_ohm |  | 115.4 | 172.1 | 124.1 | 198 | 200 | 175.8 | 172.5 | 242.1 | 98.96 |
| fb_ron_hi_ohm |  | 107.1 | 143.2 | 101.8 | 168.1 | 174.3 | 159.8 | 162.7 | 228.9 | 85.27 |
| fb_ron_mid_ohm |  | 108.1 | 151.3 | 107 | 176.5 | 182.1 | 162.7 | 161.1 | 221.3 | 89.31 |
| fb_ron_lo_ohm |  | 96.96 | 141.6 | 107.1 | 160.2 | 152 | 145.4 | 134.4 | 173.6 | 86.25 |
| vcm_ron_ohm |  | 115.4 | 172.1 | 124.1 | 198 | 200 | 175.8 | 172.5 | 242.1 | 98.96 |
| fb_gate_off_v |  | 0.0009854 | 0.001611 | 0.0004044 | 0.004341 | 0.002778 | 0.003847 | 0.002322 | 0.004044 | 0.0002806 |

## OTA gain at ff_hot_lo

Until this run the one binding row missed at a crossing was ota_gain at ff_hot_lo (ff, 1.08 V, 85 C,
bcs passives), 76.47 dB on the schematic against 78 dB. The boosters hold the fold nodes at vrefn and
vrefp, which `shira_bias` then made from ibias through rppd, so the level followed the resistor corner
while the weak-inversion fold devices' Vdsat grows with temperature. No sign-off corner is both hot
and bcs. The references now come from the fold nodes of the half-OTA replica in `shira_bias`, whose
cascode gates come from self-cascode stacks, so the fold nodes follow the fold devices' Vdsat (vrefn
0.118 to 0.123 V cold and 0.137 to 0.150 V hot). The earlier attempts and the two failures that
stopped the first try of this reference in CI are in `doc/design-notes.md` (Range crossings).

The loop bench now gives 80.74 dB at ff_hot_lo on the extracted core. The swing margins of the table
(`swing_sink_margin` and the three after it, vds - vdsat at the swing point: the low side's NMOS sink
and cascode, the high side's PMOS source and cascode) show the hot, low-supply corners with every
fold device at its saturation edge, as finding N3 expects. swing_gain_db there is 78.0 to 78.7 dB
(74.9 to 77.8 dB before), and at the cold corners 88.4 to 91.8 dB, 0.5 to 0.8 dB below the old
reference, which sat higher when cold (`signoff/pending`).

## Other findings

These are not rows, but they go beyond the sign-off corners:
- stress_v reaches 1.491 V at ff_hot_hi and 1.489 V at ss_cold_hi in the residue bench, under the
  1.65 V row. With the MDAC's boosted switches in the figure, the feedback switches' boost circuits
  set it at the high supply (see the design notes). The switch bench, which holds the input switch
  alone, gives 1.42 V at ss_cold_hi.
- The comparators' latch inputs reach 1.418 V at ss_cold_hi (gate_max_v, vdd + 98 mV).
- The comparator's decision takes 793 ps at ss_pass_bcs, against the plan's 0.8 ns at slow for 10 mV
  of overdrive, on the extracted comparator (601 ps on the schematic at slow).
- The drawn MDAC network raised the boosted feedback and vcm switches' on-resistance, to 242 Ohm at
  ss_pass_bcs (192 Ohm on the schematic with its estimated loads), as the extracted gate nets take
  more of the boot caps' charge. The residue error there is 0.216 mV.
- At the cold corners the first measured conversions still carry the output common mode of the
  supply ramp (out_cm_mv 89 mV at ss_cold_hi, 71 mV at ss_pass_bcs). The residue error stays within
  0.1 to 0.27 mV there, but the warm-up margin of the residue bench is thin at cold.
- The common-mode loop's low-frequency gain falls to 33.3 dB at ff_hot_hi and 36.8 dB at ff_hot_lo
  (cm_pm is met, 86.3 deg or more).

## Run time

The 36 runs took 2,576 core-seconds by their own records (residue 1,892, comp 510, loop 175; the switch
deck records none) and 7 minutes with eight runs side by side (`scripts/bench_times.py build/crossings`).
