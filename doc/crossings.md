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
figures and row verdicts in `build/crossings/spec/table.md`:

    make crossings JOBS=3

The figures below were made by one `signoff sim benches/crossings.toml BENCH --corner NAME` run for
each bench and corner, which is what the target runs.

## Results

Every figure is from the schematic (transistors and kit passives with estimated wire loads). The
residue and loop rows are judged by signoff against the included limits, and a missed row is in bold.
The last column gives the range of the same figures at the four sign-off corners: the residue and
loop rows and the residue bench's other figures from the CI run of 945349b, and the rest from the
same benches run once at those corners (`benches/blocks.toml` for comp and switch,
`benches/crossings.toml` for loop). The residue runs at the crossings used the residue bench with
every source ramped from zero, which is newer than that of the CI run. Each run's log and deck are in
`build/crossings/`.

Every binding row is met at every crossing except ota_gain at ff_hot_lo. Each block works at every
crossing: no wrong decision, no missed sweep point, every operating-point check passed.

### Residue bench (whole stage)

| figure | row | ss_cold_hi | ff_hot_lo | ff_hot_hi | sf_hot_lo | sf_cold_lo | fs_hot_lo | fs_cold_lo | ss_pass_bcs | ff_pass_wcs | sign-off corners |
|---|---|---|---|---|---|---|---|---|---|---|---|
| error_mv | residue_error <= 1.0 | 0.094 | 0.261 | 0.337 | 0.096 | 0.16 | 0.196 | 0.061 | 0.213 | 0.089 | 0.073 to 0.184 |
| missed_points | function <= 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| overload_error_mv |  | 0.01994 | 0.02974 | 0.02393 | 0.02704 | 0.03181 | 0.02417 | 0.02654 | 0.04169 | 0.01599 | 0.065 or less |
| overload_missed |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |  |
| out_cm_mv |  | 116.9 | 10 | 13.66 | 20.03 | 55.71 | 14.88 | 67.22 | 83.84 | 21.81 |  |
| power_mw |  | 1.806 | 1.514 | 1.918 | 1.466 | 1.446 | 1.461 | 1.432 | 1.438 | 1.837 | 1.639 (typical) |
| stress_v |  | 1.452 | 1.16 | 1.406 | 1.171 | 1.195 | 1.179 | 1.198 | 1.214 | 1.422 | 1.19 to 1.42 |

### Loop bench

| figure | row | ss_cold_hi | ff_hot_lo | ff_hot_hi | sf_hot_lo | sf_cold_lo | fs_hot_lo | fs_cold_lo | ss_pass_bcs | ff_pass_wcs | sign-off corners |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain_db | ota_gain >= 78 | 92.93 | **76.47 missed** | 78.19 | 79.83 | 89.92 | 79.12 | 90.13 | 89.31 | 92.59 | 81.65 to 91.83 |
| pm_deg | loop_pm >= 60 | 81.95 | 77.03 | 76.09 | 79.25 | 80.2 | 79.3 | 80.37 | 77.2 | 81.48 | 78.42 to 80.98 |
| boost_pm_deg | boost_pm >= 45 | 50.35 | 63.19 | 61.41 | 58.7 | 52.54 | 61.81 | 53.46 | 52.4 | 50.46 | 51.56 to 58.46 |
| cm_pm_deg | cm_pm >= 45 | 92.56 | 86.49 | 87 | 87.53 | 88.31 | 87.13 | 87.34 | 87.62 | 92.23 | 87.06 to 90.67 |
| boost_speed_ratio | boost_speed >= 1.0 | 1.349 | 1.268 | 1.27 | 1.338 | 1.322 | 1.333 | 1.315 | 1.27 | 1.454 | 1.288 to 1.375 |
| swing_gain_db |  | 92.43 | 74.86 | 77.81 | 77.76 | 89 | 77.06 | 89.15 | 88.46 | 92.08 | 79.07 to 91.3 |
| op_ok |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sat_margin |  | 0.344 | 0.2644 | 0.3813 | 0.2515 | 0.2163 | 0.2033 | 0.1687 | 0.1665 | 0.4069 | 0.1231 to 0.429 |
| src_margin |  | 0.018 | -0.04764 | -0.04579 | -0.0384 | 0.003268 | -0.03611 | 0.005323 | -0.004846 | 0.01489 | -0.02644 to 0.01657 |
| out_err_mv |  | 4.627 | 12.76 | 16.23 | 4.608 | 3.267 | 8.851 | 3.582 | 2.06 | 6.026 | 1.868 to 6.674 |
| out_cm_err_mv |  | -4.627 | -12.76 | -16.23 | -4.608 | -3.267 | -8.851 | -3.582 | -2.06 | -6.026 | -6.674 to -1.868 |
| beta |  | 0.281 | 0.2732 | 0.2602 | 0.3041 | 0.2694 | 0.3117 | 0.2735 | 0.271 | 0.2662 | 0.2499 to 0.3159 |
| t_db |  | 81.91 | 65.2 | 66.49 | 69.49 | 78.53 | 68.99 | 78.87 | 77.97 | 81.09 | 71.64 to 79.79 |
| ugf_mhz |  | 414.1 | 272.9 | 289.1 | 262.6 | 410.2 | 259.2 | 410 | 422.1 | 412.3 | 260.5 to 442.2 |
| loop_ugf_mhz |  | 142.9 | 99.32 | 105.3 | 98.14 | 141.4 | 98.39 | 142.6 | 153.5 | 136.8 | 97.07 to 152.8 |
| cm_t_db |  | 68.59 | 30.2 | 25.62 | 48.96 | 62.86 | 42.13 | 58.67 | 64.74 | 51.93 | 48.76 to 67.71 |
| ota_ua |  | 1009 | 1042 | 1080 | 1006 | 987.7 | 1002 | 977.4 | 982 | 1027 | 954.7 to 1054 |
| idd_ua |  | 1585 | 1610 | 1657 | 1568 | 1547 | 1564 | 1536 | 1530 | 1607 | 1521 to 1617 |

### Comparator bench (comp)

| figure | row | ss_cold_hi | ff_hot_lo | ff_hot_hi | sf_hot_lo | sf_cold_lo | fs_hot_lo | fs_cold_lo | ss_pass_bcs | ff_pass_wcs | sign-off corners |
|---|---|---|---|---|---|---|---|---|---|---|---|
| thr_hi_mv |  | 112.4 | 116.1 | 120.7 | 116.1 | 120.2 | 115.1 | 113.6 | 127.6 | 115.4 | 113.2 to 128.5 |
| thr_lo_mv |  | -116.8 | -111.7 | -115.4 | -114.9 | -123.4 | -114.9 | -117.1 | -121.5 | -117.6 | -123.2 to -114.6 |
| threshold_error_mv |  | 12.57 | 13.31 | 9.643 | 10.13 | 4.761 | 10.13 | 11.35 | 3.54 | 9.643 | 3.539 to 11.84 |
| wrong_decisions |  | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| delay_ps |  | 325 | 417.4 | 301.2 | 479.6 | 462.6 | 471.1 | 459.5 | 597.3 | 243.7 | 244.9 to 590.5 |
| dout_ps |  | 436.3 | 526.3 | 378.6 | 626.5 | 608.3 | 619.2 | 601 | 757 | 319.2 | 317.4 to 766.5 |
| dac_delay_ps |  | 656.2 | 633.3 | 458.5 | 800.8 | 801.1 | 847.6 | 840 | 989.2 | 455.7 | 428.3 to 1070 |
| bbm_ps |  | 80.1 | 68.3 | 42.9 | 84.6 | 97.1 | 106.5 | 118.1 | 144.6 | 45.6 | 47.4 to 145 |
| q2gate_ps |  | 298.1 | 286 | 202.3 | 370 | 374.7 | 384.7 | 386.7 | 462.3 | 204.1 | 189.4 to 499.3 |
| kick_fc |  | 0.712 | 0.9555 | 1.322 | 0.7856 | 0.4266 | 0.6661 | 0.5428 | 0.4611 | 1.062 | 0.4407 to 1.155 |
| static_ua |  | 0.008126 | 0.4623 | 0.5837 | 0.1524 | 0.01827 | 0.1093 | 0.01096 | 0.07703 | 0.04937 | 0.03014 to 0.1648 |
| edge_ps |  | 82.77 | 82.26 | 63.67 | 100.2 | 93.61 | 113.3 | 104.9 | 112.3 | 60.89 | 55.41 to 135.4 |
| skew_ps |  | 45.93 | 46.11 | 32.74 | 55.36 | 56.49 | 63.83 | 63.16 | 73.34 | 31.89 | 30.58 to 77.32 |
| gate_max_v |  | 1.414 | 1.148 | 1.401 | 1.15 | 1.155 | 1.154 | 1.159 | 1.161 | 1.405 | 1.158 to 1.402 |

### Switch bench

| figure | row | ss_cold_hi | ff_hot_lo | ff_hot_hi | sf_hot_lo | sf_cold_lo | fs_hot_lo | fs_cold_lo | ss_pass_bcs | ff_pass_wcs | sign-off corners |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ron_ohm |  | 69.81 | 102.3 | 73.3 | 119.2 | 116.8 | 106.6 | 102 | 130.1 | 61.6 | 63.23 to 126 |
| ron_or_ohm |  | 71.16 | 104.4 | 74.2 | 122.1 | 120.5 | 108.9 | 104.9 | 134.6 | 62.55 | 64.27 to 129.2 |
| ron_lo_ohm |  | 57.65 | 84.18 | 65.03 | 94.16 | 86.15 | 86.76 | 77.76 | 93.4 | 53.04 | 53.91 to 98.85 |
| ron_mid_ohm |  | 63.42 | 92.66 | 69 | 105.8 | 100.2 | 96.03 | 88.94 | 110 | 57.14 | 58.35 to 111.4 |
| ron_hi_ohm |  | 69.81 | 102.3 | 73.3 | 119.2 | 116.8 | 106.6 | 102 | 130.1 | 61.6 | 63.23 to 126 |
| stress_v |  | 1.42 | 1.161 | 1.408 | 1.156 | 1.181 | 1.184 | 1.18 | 1.196 | 1.416 | 1.166 to 1.415 |
| gate_off_v |  | 0.04481 | 0.1251 | 0.04064 | 0.8126 | 0.7845 | 0.2528 | 0.2029 | 0.7885 | 0.03088 | 0.02547 to 1.006 |
| off_err_mv |  | 2.5e-06 | 2.1e-05 | 5.5e-05 | 1.8e-05 | 7.1e-06 | 1.3e-05 | 2.8e-06 | 8.8e-06 | 2.5e-05 | 4.4e-06 to 2.3e-05 |
| boot_vgs_hi_v |  | 1.22 | 0.9893 | 1.205 | 0.9991 | 0.9959 | 0.9938 | 0.9909 | 0.9877 | 1.217 | 0.9993 to 1.203 |
| boot_vgs_lo_v |  | 1.199 | 0.9667 | 1.182 | 0.9775 | 0.9746 | 0.972 | 0.9696 | 0.9659 | 1.197 | 0.9783 to 1.181 |
| fbron_ohm |  | 103.7 | 154.3 | 114.7 | 174.3 | 169 | 157.9 | 149.7 | 192.4 | 92.22 | 95.74 to 183.6 |
| fb_ron_hi_ohm |  | 95.89 | 128.5 | 94.59 | 148.2 | 147.8 | 142.7 | 140 | 180.7 | 79.45 | 81.81 to 170.7 |
| fb_ron_mid_ohm |  | 97.64 | 137.2 | 100.2 | 156.8 | 155.2 | 147.1 | 140.7 | 178.2 | 83.71 | 86.01 to 172.3 |
| fb_ron_lo_ohm |  | 89.35 | 131.1 | 101.3 | 145.8 | 134.5 | 134.5 | 121.5 | 148.1 | 81.75 | 83.59 to 153.4 |
| vcm_ron_ohm |  | 103.7 | 154.3 | 114.7 | 174.3 | 169 | 157.9 | 149.7 | 192.4 | 92.22 | 95.74 to 183.6 |
| fb_gate_off_v |  | 5.2e-04 | 8.0e-04 | 2.1e-04 | 0.002137 | 0.001281 | 0.002069 | 0.00119 | 0.001721 | 1.6e-04 | 4.4e-05 to 0.00424 |

## Open: OTA gain at ff_hot_lo

The only binding row missed at a crossing is ota_gain at ff_hot_lo (ff, 1.08 V, 85 C, bcs passives),
76.47 dB against 78 dB. ff_hot_hi meets it with 0.19 dB to spare (78.19 dB), and the hot skewed corners
are at 79.1 and 79.8 dB, all below the 81.65 dB of slow_hot, the lowest sign-off corner. The stage still
works there. The residue bench at ff_hot_lo gives 0.261 mV and no missed point, and 0.337 mV at
ff_hot_hi, the largest residue errors of all corners.

Cause. The boosters hold the NMOS fold nodes at vrefn and the PMOS fold nodes at vrefp, and shira_bias
makes both from ibias and rppd resistors (20 uA through 34 and 26 squares, about 9 and 7 kOhm, plus
the difference of two gate-source voltages). The level follows the resistor corner, while the Vdsat
of the weak-inversion fold devices grows with temperature. No sign-off corner has both. slow_hot is hot
with wcs resistors (fold node 0.140 V), and fast has bcs resistors but is cold (0.115 V). At ff_hot_lo
the fold nodes sit at 0.115 V and vdd - 0.116 V, while the fold sinks XMNA1/2 need a Vdsat of 0.152 V
there and the PMOS sources XMP1P/N 0.163 V. Both are in triode (vds - vdsat = -0.037 V and -0.048 V, against -0.010 V and
-0.026 V at slow_hot), with output conductances of 1.04 mS and 0.59 mS a side, and the boosted output
resistance falls with them. The boosters' own loop gain is also at its lowest there (39.9 dB NMOS and
43.9 dB PMOS, against 46.9 and 52.1 dB at ss_cold_hi). In a scratch copy of the loop deck with the NMOS
fold nodes raised by an ideal 20 mV and 40 mV, the output conductance of XMNA1 fell to 0.70 mS and
0.53 mS. The same copy shows the limit of any such fix at this corner. With the output at vcm - 0.25 V
the NMOS cascode keeps only 10 mV of saturation margin, so every millivolt given to the fold sinks is
taken from the cascodes at the swing ends.

Proposed fix. Give the fold devices more Vds where they are hot. A first step was tried in a scratch
copy of the cells (not applied to `cells/`). It lengthened XRN from 34 um to 40 um and XRP from 26 um
to 32 um in shira_bias, which raises vrefn and lowers vrefp by 17 and 21 mV at ff_hot_lo, and by 28
and 27 mV at slow. Its figures, on the schematic, against the same benches on the cells as they are (the residue
bench not run at ff_hot_hi and typical):

| figure | ff_hot_lo | ff_hot_hi | typical | slow | slow_hot | fast |
|---|---|---|---|---|---|---|
| ota_gain (dB), as is | 76.47 | 78.19 | 86.24 | 90.26 | 81.65 | 91.83 |
| ota_gain (dB), changed | 79.56 | 81.20 | 87.80 | 89.49 | 83.32 | 92.73 |
| swing_gain_db, as is | 74.86 | 77.81 | 85.56 | 89.15 | 79.07 | 91.30 |
| swing_gain_db, changed | 77.29 | 80.82 | 87.04 | 86.91 | 78.65 | 92.22 |
| boost_pm (deg), as is | 63.19 | 61.41 | 55.17 | 53.25 | 58.46 | 51.56 |
| boost_pm (deg), changed | 60.64 | 58.12 | 55.83 | 54.80 | 59.68 | 49.59 |
| beta, as is | 0.273 | 0.260 | 0.289 | 0.285 | 0.316 | 0.250 |
| beta, changed | 0.246 | 0.235 | 0.274 | 0.286 | 0.302 | 0.239 |
| residue_error (mV), as is | 0.261 | | | 0.182 | 0.105 | 0.131 |
| residue_error (mV), changed | 0.213 | | | 0.520 | 0.115 | 0.139 |

The change meets ota_gain at ff_hot_lo, but it is the wrong lever. A resistor drop grows with the wcs
resistors of the slow corners, where no more Vds is needed, and shrinks with the bcs resistors of
ff_hot_lo, where it is. At slow it costs 2.2 dB of gain at the swing ends, and the first measured point
of the residue bench (input -0.5 V, output common mode still 93 mV above vcm from the supply ramp)
reaches 0.520 mV (0.182 mV as is). In a scratch copy of the loop deck at slow with the outputs held
at that point (vcm + 0.093 V +- 0.25 V), the high-side PMOS cascode XMP2N has vds - vdsat of -0.049 V
as is and -0.085 V with the change. We propose in its place a reference that follows the fold
devices' Vdsat (a replica of the fold sink at its own current density setting vrefn, and likewise for
vrefp), and a longer warm-up in the residue bench at cold. The longer warm-up has not been run.

A replica reference was then tried twice (`doc/design-notes.md`, Range crossings). It takes vrefn and
vrefp from the fold nodes of the half-OTA replica in `shira_bias`, whose cascode gates come from
self-cascode stacks on 10 uA mirrors. With the loop deck giving no guess for the fold nodes, the loop
bench at every crossing gave these figures on the schematic (`signoff sim benches/crossings.toml
loop`, one run for each corner):

| figure | row | ss_cold_hi | ff_hot_lo | ff_hot_hi | sf_hot_lo | sf_cold_lo | fs_hot_lo | fs_cold_lo | ss_pass_bcs | ff_pass_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| dc_gain_db | ota_gain >= 78 | 92.1 | 80.68 | 83.13 | 81.79 | 89.03 | 81.03 | 89.11 | 89.2 | 91.55 |
| pm_deg | loop_pm >= 60 | 81.82 | 78.98 | 78.19 | 80.83 | 80.26 | 80.64 | 80.47 | 77.81 | 81.21 |
| boost_pm_deg | boost_pm >= 45 | 51.16 | 60.25 | 57.91 | 60.06 | 57.09 | 60.87 | 56.38 | 55.78 | 51.23 |
| cm_pm_deg | cm_pm >= 45 | 91.79 | 87.67 | 88.18 | 88.81 | 87.95 | 88.18 | 87.22 | 86 | 92.04 |
| boost_speed_ratio | boost_speed >= 1.0 | 1.514 | 1.384 | 1.395 | 1.429 | 1.485 | 1.423 | 1.479 | 1.425 | 1.486 |
| swing_gain_db |  | 91.57 | 78.16 | 82.56 | 78.75 | 88.16 | 78.33 | 88.2 | 88.32 | 91 |
| op_ok |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| sat_margin |  | 0.3651 | 0.2932 | 0.4099 | 0.2807 | 0.2392 | 0.2646 | 0.1901 | 0.1889 | 0.4324 |
| src_margin |  | 0.003912 | 0.01434 | 0.02321 | 0.013 | -0.004545 | 0.01297 | -0.005455 | -0.006145 | 0.00563 |
| out_cm_err_mv |  | -8.847 | -8.314 | -8.939 | -8.98 | -7.801 | -8.561 | -7.651 | -7.838 | -8.076 |

The residue bench gave error_mv 0.117 at ss_cold_hi and 0.165 at ff_hot_lo. The change is not taken,
because in its CI run one mismatch sample and the model bench at slow gave no value. The tables above
hold the cells as they are.

## Other findings

These are not rows, but they go beyond the sign-off corners:
- stress_v of the bootstrapped switches reaches 1.452 V at ss_cold_hi in the residue bench (1.42 V at
  fast in the CI run) and 1.420 V in the switch bench (1.415 V at fast). The largest terms in the
  switch bench are those of XM5 and XM6a (1.418 V and 1.420 V), the two devices driven by the clock ck.
  The cause was not traced further here. It belongs with the open stress item of the sign-off corners.
- The comparators' latch inputs reach 1.414 V at ss_cold_hi (gate_max_v, vdd + 94 mV), against
  vdd + 82 mV at fast, the same open item as at the sign-off corners.
- At the cold corners the first measured conversions still carry the output common mode of the
  supply ramp (out_cm_mv 117 mV at ss_cold_hi, 84 mV at ss_pass_bcs, 67 mV at fs_cold_lo). The residue
  error stays within 0.1 to 0.2 mV there, but the warm-up margin of the residue bench is thin at cold.
- The common-mode loop's low-frequency gain falls to 25.6 dB at ff_hot_hi and 30.2 dB at ff_hot_lo
  (48.8 dB or more at the sign-off corners), and the output common mode in the loop bench sits 16 mV
  and 13 mV below vcm there. cm_pm is met (86.5 deg or more). The fold devices in triode lower the
  common-mode output resistance as they do the differential one.
- At ss_pass_bcs the bootstrapped switch has its highest on-resistance (130 Ohm, 134.6 Ohm over-range)
  and the feedback and vcm switches theirs (192 Ohm), as the bcs boot caps give the least gate boost.
  The residue there is 0.213 mV.

## Run time

The 36 runs took 8229 s of processor time (user and system, as GNU `time` gives it for each
`signoff sim`). The nine residue runs took 6517 s (656 to 846 s each), comp 1204 s, loop 340 s and
switch 168 s. With three runs side by side the target took 50 minutes.
