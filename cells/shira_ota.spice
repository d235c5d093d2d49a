* shira_ota: fully differential gain-boosted folded-cascode OTA, PMOS input, NMOS fold, sg13_lv.
* xp/xn inputs (outp falls when xp rises), cmfb = common-mode control (gates of the CM part of the
* NMOS fold sinks), bias lines from shira_bias. Currents: tail 500 uA, output branches 250 uA each
* (fold sinks 500 uA each), four boosters ~60 uA each: ~1.25 mA from vdd.
* Slew: 250 uA a side into ~2.3 pF (ota_cmfb bench: 106 V/us typical, 77 V/us slow_hot). Headroom: fold
* nodes held at vrefn (~0.13 V) and PMOS fold nodes at vrefp (vdd-0.13 V) by the boosters, leaving
* ~0.15 V on each cascode at +-0.25 V swing and 1.08 V. Internal nets fnp/fnn/fpp/fpn (cascode sources)
* and gnp/gnn/gpp/gpn (cascode gates) are probed by benches/loop.sp: keep their names (label them in a layout).
.subckt shira_ota xp xn outp outn cmfb vbcm vbp vbpb vbn vbnb vrefp vrefn vdd vss
* tail 500 uA: vbp density (1 uA/um at L=0.3 and 0.13 V; 1.2 uA/um at the tail's ~0.4 V); input pair
* bulk on its own source node
XMT   tl   vbp  vdd  vdd  sg13_lv_pmos w=420u l=0.3u ng=42
* input pair 250 uA each: L=0.2 (ro at the fold node), 1.25 uA/um: weak inversion for gm ~4 mS (gain and
* bandwidth) at the cost of Cin (beta ~0.32)
XMI1  fnp  xp   tl   tl   sg13_lv_pmos w=200u l=0.2u ng=20
XMI2  fnn  xn   tl   tl   sg13_lv_pmos w=200u l=0.2u ng=20
* NMOS fold sinks, 500 uA each, weak inversion (Vdsat ~0.11 V at the 0.13 V that the boosters leave):
* fixed part (vbcm, ~430 uA) L=1 for ro (it sets most of the fold node's conductance), CM part (cmfb,
* ~70 uA) L=0.5 for a small gate load on cmfb (~0.2 pF for both: the SC CMFB's caps are 0.1 pF)
XMNA1 fnp  vbcm vss  vss  sg13_lv_nmos w=600u l=1u ng=60
XMNA2 fnn  vbcm vss  vss  sg13_lv_nmos w=600u l=1u ng=60
XMNC1 fnp  cmfb vss  vss  sg13_lv_nmos w=60u l=0.5u ng=6
XMNC2 fnn  cmfb vss  vss  sg13_lv_nmos w=60u l=0.5u ng=6
* NMOS cascodes 250 uA, L=0.3 (gm*ro ~16-19, boosted), 2.1 uA/um: weak inversion for the least Vdsat
* at the low end of the swing (0.29 V at 1.08 V); their gate load also sets the boost loops' speed
XMN2P outp gnp  fnp  vss  sg13_lv_nmos w=120u l=0.3u ng=12
XMN2N outn gnn  fnn  vss  sg13_lv_nmos w=120u l=0.3u ng=12
* PMOS sources 250 uA at the vbp density (matched Vds = vrefp drop)
XMP1P fpp  vbp  vdd  vdd  sg13_lv_pmos w=250u l=0.3u ng=25
XMP1N fpn  vbp  vdd  vdd  sg13_lv_pmos w=250u l=0.3u ng=25
* PMOS cascodes 250 uA, L=0.2, 1.8 uA/um (least Vdsat at the top of the swing)
XMP2P outp gpp  fpp  vdd  sg13_lv_pmos w=140u l=0.2u ng=14
XMP2N outn gpn  fpn  vdd  sg13_lv_pmos w=140u l=0.2u ng=14
* boosters: one for each cascode (input = cascode source, output = cascode gate)
XBNP fnp vrefn gnp vbp vbpb vbn vbnb vdd vss shira_boost_n
XBNN fnn vrefn gnn vbp vbpb vbn vbnb vdd vss shira_boost_n
XBPP fpp vrefp gpp vbp vbpb vbn vbnb vdd vss shira_boost_p
XBPN fpn vrefp gpn vbp vbpb vbn vbnb vdd vss shira_boost_p
.ends shira_ota
