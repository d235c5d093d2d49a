* shira_boost_n: gain-boost amplifier for an NMOS cascode of shira_ota
.subckt shira_boost_n in ref out vbp vbpb vbn vbnb vdd vss
* tail current source, 40 uA
* W=32 for ~1.25 uA/um at the tail's 0.55 V
XMT  t   vbp  vdd  vdd  sg13_lv_pmos w=32u l=0.3u ng=2
* input pair, 20 uA each
* L=0.2 for ro at the fold node, weak inversion for gm/Id ~20
XM1  f1  in   t    vdd  sg13_lv_pmos w=24u l=0.2u ng=2
XM2  f2  ref  t    vdd  sg13_lv_pmos w=24u l=0.2u ng=2
* fold sinks, 30 uA
* L=1 for ro, W=20 for ~1.5 uA/um at 0.2 V
XM3  f1  vbn  vss  vss  sg13_lv_nmos w=20u l=1u ng=2
XM4  f2  vbn  vss  vss  sg13_lv_nmos w=20u l=1u ng=2
* NMOS cascodes, 10 uA
* L=0.5 for gm*ro ~18 hot, W=6 keeps the fold poles near 1 GHz
XM5  out vbnb f1   vss  sg13_lv_nmos w=6u l=0.5u ng=1
XM6  d2  vbnb f2   vss  sg13_lv_nmos w=6u l=0.5u ng=1
* cascoded PMOS mirror load
* The diode side d2 is on the ref side, so the booster inverts from in to out.
* mirror L=0.3 W=8, saturated at the 0.2 V the cascodes leave
XM7  m1  d2   vdd  vdd  sg13_lv_pmos w=8u l=0.3u ng=1
XM8  m2  d2   vdd  vdd  sg13_lv_pmos w=8u l=0.3u ng=1
* mirror cascodes
XM9  out vbpb m1   vdd  sg13_lv_pmos w=8u l=0.2u ng=1
XM10 d2  vbpb m2   vdd  sg13_lv_pmos w=8u l=0.2u ng=1
* output compensation, 60 fF
* With the cascode's 0.18 pF gate it puts the boost loop's crossover at ~1.4x the main loop's and
* below the booster's inner poles, for 50 deg of phase margin.
XCC  out vss  cap_cmim w=6.3u l=6.3u
.ends shira_boost_n
