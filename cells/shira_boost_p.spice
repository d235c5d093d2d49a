* shira_boost_p: gain-boost amplifier for a PMOS cascode of shira_ota
.subckt shira_boost_p in ref out vbp vbpb vbn vbnb vdd vss
* tail current source, 40 uA
* W=19 as DIBL gives ~2.2 uA/um at the tail's 0.65 V
XMT  t   vbn  vss  vss  sg13_lv_nmos w=19u l=1u ng=1
* input pair, 20 uA each
* weak inversion for gm/Id ~20, L=0.5 for ro at the fold nodes
XM1  f1  in   t    vss  sg13_lv_nmos w=16u l=0.5u ng=2
XM2  f2  ref  t    vss  sg13_lv_nmos w=16u l=0.5u ng=2
* PMOS fold sources, 30 uA
* ~1.1 uA/um at 0.2 V
XM3  f1  vbp  vdd  vdd  sg13_lv_pmos w=27u l=0.3u ng=3
XM4  f2  vbp  vdd  vdd  sg13_lv_pmos w=27u l=0.3u ng=3
* PMOS cascodes, 10 uA
* L=0.2 W=8 for a small Cgs on f1 and f2
XM5  out vbpb f1   vdd  sg13_lv_pmos w=8u l=0.2u ng=1
XM6  d2  vbpb f2   vdd  sg13_lv_pmos w=8u l=0.2u ng=1
* cascoded NMOS mirror load
* The diode side d2 is on the ref side, so the booster inverts from in to out.
* mirror at 2.5 uA/um, saturated at 0.2 V
* L=0.3 rather than 0.5 at the same W/L: its pole moves up 2.8 times, for 2.7 deg more boost phase
* margin at fast on the extracted core
XM7  m1  d2   vss  vss  sg13_lv_nmos w=2.4u l=0.3u ng=1
XM8  m2  d2   vss  vss  sg13_lv_nmos w=2.4u l=0.3u ng=1
* mirror cascodes, gm*ro ~18 hot
XM9  out vbnb m1   vss  sg13_lv_nmos w=6u l=0.5u ng=1
XM10 d2  vbnb m2   vss  sg13_lv_nmos w=6u l=0.5u ng=1
* output compensation, 60 fF to vdd
* It returns to vdd, the PMOS cascode's source side. It puts the boost loop's crossover below the
* booster's inner poles, for 50 deg of phase margin.
XCC  out vdd  cap_cmim w=6.3u l=6.3u
.ends shira_boost_p
