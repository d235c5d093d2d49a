* shira_ota: fully differential gain-boosted folded-cascode OTA, PMOS input
.subckt shira_ota xp xn outp outn cmfb vbcm vbp vbpb vbn vbnb vrefp vrefn vdd vss
* Keep the names fnp, fnn, fpp, fpn, gnp, gnn, gpp and gpn. benches/loop.sp probes them, so a
* layout labels them too.
* tail current source, 500 uA
* ~1.2 uA/um at the tail's 0.4 V
XMT   tl   vbp  vdd  vdd  sg13_lv_pmos w=420u l=0.3u ng=42
* input pair, 250 uA each, bulk on tl
* L=0.2 for ro, weak inversion for gm ~4 mS at the cost of input capacitance
XMI1  fnp  xp   tl   tl   sg13_lv_pmos w=200u l=0.2u ng=20
XMI2  fnn  xn   tl   tl   sg13_lv_pmos w=200u l=0.2u ng=20
* NMOS fold sinks, 500 uA each
* weak inversion, Vdsat ~0.11 V at the 0.13 V the boosters leave
* fixed part on vbcm L=1 for ro, CM part L=0.5 as the CMFB's 0.1 pF caps drive its gates
XMNA1 fnp  vbcm vss  vss  sg13_lv_nmos w=600u l=1u ng=60
XMNA2 fnn  vbcm vss  vss  sg13_lv_nmos w=600u l=1u ng=60
XMNC1 fnp  cmfb vss  vss  sg13_lv_nmos w=60u l=0.5u ng=6
XMNC2 fnn  cmfb vss  vss  sg13_lv_nmos w=60u l=0.5u ng=6
* NMOS cascodes, 250 uA
* L=0.3 in weak inversion for the least Vdsat at the bottom of the swing
XMN2P outp gnp  fnp  vss  sg13_lv_nmos w=120u l=0.3u ng=12
XMN2N outn gnn  fnn  vss  sg13_lv_nmos w=120u l=0.3u ng=12
* PMOS current sources, 250 uA
* tail density, matched Vds
XMP1P fpp  vbp  vdd  vdd  sg13_lv_pmos w=250u l=0.3u ng=25
XMP1N fpn  vbp  vdd  vdd  sg13_lv_pmos w=250u l=0.3u ng=25
* PMOS cascodes, 250 uA
* L=0.2 at 1.8 uA/um for the least Vdsat at the top of the swing
XMP2P outp gpp  fpp  vdd  sg13_lv_pmos w=140u l=0.2u ng=14
XMP2N outn gpn  fpn  vdd  sg13_lv_pmos w=140u l=0.2u ng=14
* gain boosters, one a cascode
XBNP fnp vrefn gnp vbp vbpb vbn vbnb vdd vss shira_boost_n
XBNN fnn vrefn gnn vbp vbpb vbn vbnb vdd vss shira_boost_n
XBPP fpp vrefp gpp vbp vbpb vbn vbnb vdd vss shira_boost_p
XBPN fpn vrefp gpn vbp vbpb vbn vbnb vdd vss shira_boost_p
.ends shira_ota
