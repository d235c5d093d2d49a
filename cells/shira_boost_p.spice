* shira_boost_p: gain-boost amplifier for a PMOS cascode of shira_ota (NMOS input, single-ended
* folded cascode). in = the cascode's source (~vrefp, 0.13 V below vdd), ref = vrefp, out = its gate.
* Inverting from in: in above ref lowers out, so the loop holds the cascode source at ref.
* Current 60 uA from vdd (2 x 30 uA fold sources; the 40 uA tail returns through them, 10 uA a branch).
.subckt shira_boost_p in ref out vbp vbpb vbn vbnb vdd vss
* tail 40 uA: vbn gives 1.25 uA/um at 0.13 V but ~2.2 uA/um at the tail's ~0.65 V (DIBL), so W=19
XMT  t   vbn  vss  vss  sg13_lv_nmos w=19u l=1u ng=1
* input pair 20 uA each, weak inversion (gm/Id ~20), L=0.5 for ro at the fold nodes; inputs at
* vdd-0.13 V leave the tail ~0.4 V
XM1  f1  in   t    vss  sg13_lv_nmos w=16u l=0.5u ng=2
XM2  f2  ref  t    vss  sg13_lv_nmos w=16u l=0.5u ng=2
* PMOS fold sources 30 uA (vbp, ~1.1 uA/um at their ~0.2 V), held by the vbpb cascodes
XM3  f1  vbp  vdd  vdd  sg13_lv_pmos w=27u l=0.3u ng=3
XM4  f2  vbp  vdd  vdd  sg13_lv_pmos w=27u l=0.3u ng=3
* PMOS cascodes 10 uA, L=0.2 W=8 (small Cgs on f1/f2)
XM5  out vbpb f1   vdd  sg13_lv_pmos w=8u l=0.2u ng=1
XM6  d2  vbpb f2   vdd  sg13_lv_pmos w=8u l=0.2u ng=1
* NMOS cascoded mirror load: mirror devices L=0.5 W=4 (2.5 uA/um, saturated at ~0.2 V), cascodes L=0.5
* W=6 (gm*ro ~18 hot)
XM7  m1  d2   vss  vss  sg13_lv_nmos w=4u l=0.5u ng=1
XM8  m2  d2   vss  vss  sg13_lv_nmos w=4u l=0.5u ng=1
XM9  out vbnb m1   vss  sg13_lv_nmos w=6u l=0.5u ng=1
XM10 d2  vbnb m2   vss  sg13_lv_nmos w=6u l=0.5u ng=1
* output compensation, 60 fF cap_cmim to vdd (the PMOS cascode's source side): sets the boost loop's
* crossover below the booster's inner poles, for PM >= 50 deg
XCC  out vdd  cap_cmim w=6.3u l=6.3u
.ends shira_boost_p
