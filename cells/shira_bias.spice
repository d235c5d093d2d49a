* shira_bias: bias lines of shira_ota, its four boosters and shira_cmfb, from ibias (20 uA in).
* NMOS side: ibias enters at vbnb (booster NMOS cascode gate line) -> rppd 5 kOhm -> vbnc -> rppd 9 kOhm
* -> vbn, a cascoded NMOS diode: vbn = Vgs at 1.25 uA/um (L=1); vrefn = the diode's drain, ~0.13 V
* (ibias x 9 kOhm less the cascode's body effect): booster reference of the NMOS fold nodes.
* PMOS side: a mirrored 20 uA through a cascoded PMOS diode and the same two resistors gives vbp (PMOS
* sources, 1 uA/um at L=0.3 and 0.13 V), vbpc (internal), vbpb (booster PMOS cascode gate line) and
* vrefp = vdd - ~0.13 V. The boosters' cascodes sit 0.1 V beyond the main ones (vbnb, vbpb) so that the
* boosters' own current sources get ~0.23 V and the ro that goes with it.
* vbcm (CM bias level: NMOS fold sink gates of shira_ota and the refresh level of shira_cmfb) comes from a
* 1/10 replica of one OTA half, so the fold sinks at vbcm carry exactly Itail/2 + Iout.
* vcmi = 10 uA x 30 kOhm ~0.3 V: low enough for the PMOS tail to keep ~0.2 V at 1.08 V, -40 C.
* No loop of bias lines: every branch is driven from ibias, so there is no stuck state.
* Current from vdd ~95 uA (ibias itself comes from the bench). Decoupling: vbp, vcmi.
.subckt shira_bias ibias vbcm vbp vbpb vbn vrefp vrefn vcmi vdd vss
* --- NMOS side (the ibias net is vbnb)
XRNB  ibias vbnc  vss  rppd w=1u l=19u
XRN   vbnc  vbn   vss  rppd w=1u l=34u
XMB0C vbn   vbnc  vrefn vss sg13_lv_nmos w=8u l=0.5u ng=1
XMB0  vrefn vbn   vss  vss  sg13_lv_nmos w=16u l=1u ng=2
* --- PMOS side: mirrored 20 uA (cascoded like the ibias diode)
XMB2  n2    vbn   vss  vss  sg13_lv_nmos w=16u l=1u ng=2
XMB2C vbpb  vbnc  n2   vss  sg13_lv_nmos w=8u l=0.5u ng=1
XRP   vbp   vbpc  vss  rppd w=1u l=26u
XRPB  vbpc  vbpb  vss  rppd w=1u l=19u
XMP2C vbp   vbpc  vrefp vdd sg13_lv_pmos w=20u l=0.3u ng=2
XMP2  vrefp vbp   vdd  vdd  sg13_lv_pmos w=20u l=0.3u ng=2
* --- vbcm: 1/10 replica of one OTA half (tail/2, input device at vcmi, PMOS source with its
* --- cascode at vrefp, NMOS fold sink with its cascode at vrefn); diode-connected through the cascode
XMRT  rt    vbp   vdd  vdd  sg13_lv_pmos w=21u l=0.3u ng=2
XMRI  vbcm  vcmi  rt   rt   sg13_lv_pmos w=20u l=0.2u ng=2
XMRP  rp    vbp   vdd  vdd  sg13_lv_pmos w=25u l=0.3u ng=2
XMRPC vbcm  vbpc  rp   vdd  sg13_lv_pmos w=25u l=0.3u ng=2
XMRNC vbcm  vbnc  rn   vss  sg13_lv_nmos w=22u l=0.5u ng=2
XMRNA rn    vbcm  vss  vss  sg13_lv_nmos w=60u l=1u ng=6
XMRN  rn    vbcm  vss  vss  sg13_lv_nmos w=6u l=0.5u ng=1
* --- decoupling (cap_cmim) of the PMOS source gate line to vdd, so that the OTA's switching (gate-drain
* --- coupling of the large current sources) cannot pump it: a few mV on vbp shifts the output CM
XCBP  vbp   vdd   cap_cmim w=36u l=36u
* --- vcmi: 10 uA into 30 kOhm, decoupled by 2 pF cap_cmim (it drives the top-plate switches)
XMV   vcmi  vbp   vdd  vdd  sg13_lv_pmos w=10u l=0.3u ng=1
XRV   vcmi  vss   vss  rppd w=0.5u l=45u
XCV   vcmi  vss   cap_cmim w=36u l=36u
.ends shira_bias
