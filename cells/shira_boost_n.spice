* shira_boost_n: gain-boost amplifier for an NMOS cascode of shira_ota (PMOS input, single-ended
* folded cascode). in = the cascode's source (fold node, ~vrefn), ref = vrefn, out = the cascode's gate.
* Inverting from in: in above ref lowers out, so the loop holds the cascode source at ref.
* Current 60 uA from vdd (40 uA tail + 2 x 10 uA load): most of it in the input pair for Gm (speed of
* the boost loop, whose load is the cascode's ~0.13 pF gate). Bias lines from shira_bias: vbp (PMOS
* sources, 1 uA/um at L=0.3), vbn (NMOS sinks, 1.25 uA/um at L=1), vbnb/vbpb (cascode gates that leave
* ~0.2 V on the sinks and sources, for their ro).
.subckt shira_boost_n in ref out vbp vbpb vbn vbnb vdd vss
* tail 40 uA: vbp gives 1 uA/um at 0.13 V, ~1.25 uA/um at the tail's ~0.55 V, so W=32
XMT  t   vbp  vdd  vdd  sg13_lv_pmos w=32u l=0.3u ng=2
* input pair 20 uA each: L=0.2 (ro at the fold node), 0.8 uA/um: weak inversion for gm/Id ~20 (the
* booster's gain and speed both scale with it)
XM1  f1  in   t    vdd  sg13_lv_pmos w=24u l=0.2u ng=2
XM2  f2  ref  t    vdd  sg13_lv_pmos w=24u l=0.2u ng=2
* fold sinks 30 uA: L=1 for ro; W=20 as the ~0.2 V of Vds gives ~1.5 uA/um at the vbn level
XM3  f1  vbn  vss  vss  sg13_lv_nmos w=20u l=1u ng=2
XM4  f2  vbn  vss  vss  sg13_lv_nmos w=20u l=1u ng=2
* NMOS cascodes 10 uA, L=0.5 W=6 (gm*ro ~18 hot; Cgs on f1/f2 keeps the fold poles near 1 GHz)
XM5  out vbnb f1   vss  sg13_lv_nmos w=6u l=0.5u ng=1
XM6  d2  vbnb f2   vss  sg13_lv_nmos w=6u l=0.5u ng=1
* PMOS cascoded mirror load (diode side d2 on the ref side, output on the in side: inverting):
* mirror devices L=0.3 W=8 (1.25 uA/um, saturated at the ~0.2 V left by the cascodes, ro for the gain),
* cascodes L=0.2 W=8
XM7  m1  d2   vdd  vdd  sg13_lv_pmos w=8u l=0.3u ng=1
XM8  m2  d2   vdd  vdd  sg13_lv_pmos w=8u l=0.3u ng=1
XM9  out vbpb m1   vdd  sg13_lv_pmos w=8u l=0.2u ng=1
XM10 d2  vbpb m2   vdd  sg13_lv_pmos w=8u l=0.2u ng=1
* output compensation, 60 fF cap_cmim to vss: with the cascode's ~0.18 pF gate it sets the boost loop's
* crossover (~1.4x the main loop's at every corner) below the booster's inner poles, for PM >= 50 deg
XCC  out vss  cap_cmim w=6.3u l=6.3u
.ends shira_boost_n
