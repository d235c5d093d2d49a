* shira_bias: bias lines of the OTA, its boosters and the CMFB, from ibias
.subckt shira_bias ibias vbcm vbp vbpb vbn vrefp vrefn vcmi vdd vss
* Every branch is driven from ibias, so there is no bias loop that can stick.

* NMOS DIODE
* ibias enters at vbnb (booster NMOS cascode gates), 5 kOhm above vbnc, 9 kOhm above vbn
XRNB  ibias vbnc  vss  rppd w=1u l=19u
XRN   vbnc  vbn   vss  rppd w=1u l=34u
* cascoded diode, 1.25 uA/um at L = 1u
XMB0C vbn   vbnc  nd    vss sg13_lv_nmos w=8u l=0.5u ng=1
XMB0  nd    vbn   vss  vss  sg13_lv_nmos w=16u l=1u ng=2

* PMOS DIODE
* mirrored 20 uA through the same two resistors: vbp, vbpc and vbpb (booster PMOS cascode gates)
* The boosters' cascodes sit 0.1 V beyond the main ones, so their own current sources keep ~0.23 V.
XMB2  n2    vbn   vss  vss  sg13_lv_nmos w=16u l=1u ng=2
XMB2C vbpb  vbnc  n2   vss  sg13_lv_nmos w=8u l=0.5u ng=1
XRP   vbp   vbpc  vss  rppd w=1u l=26u
XRPB  vbpc  vbpb  vss  rppd w=1u l=19u
* 1 uA/um at L = 0.3u, as the OTA's PMOS sources
XMP2C vbp   vbpc  pd    vdd sg13_lv_pmos w=20u l=0.3u ng=2
XMP2  pd    vbp   vdd  vdd  sg13_lv_pmos w=20u l=0.3u ng=2

* HALF-OTA REPLICA
* 1/10 of one OTA half, so the fold sinks at vbcm carry exactly Itail/2 + Iout. Its fold nodes are
* the booster references vrefp and vrefn, so the OTA's fold nodes sit where the replica's do.
XMRT  rt    vbp   vdd  vdd  sg13_lv_pmos w=21u l=0.3u ng=2
XMRI  vbcm  vcmi  rt   rt   sg13_lv_pmos w=20u l=0.2u ng=2
XMRP  vrefp vbp   vdd  vdd  sg13_lv_pmos w=25u l=0.3u ng=2
* 1 uA/um, XSP1's density
XMRPC vbcm  gp    vrefp vdd sg13_lv_pmos w=25u l=0.3u ng=2
* wide for weak inversion, so its Vgs follows XSN1's and its small vds hot costs little
* Keep ng=2. In 11 um fingers (ng=6) vrefn came out 17 mV lower at ff, 85 C.
XMRNC vbcm  gn    vrefn vss sg13_lv_nmos w=66u l=0.5u ng=2
XMRNA vrefn vbcm  vss  vss  sg13_lv_nmos w=60u l=1u ng=6
XMRN  vrefn vbcm  vss  vss  sg13_lv_nmos w=6u l=0.5u ng=1

* REFERENCE SELF-CASCODES
* The replica's cascode gates come from self-cascodes, so vrefn and vrefp sit a few UT from the rails
* and follow the fold devices' Vdsat with temperature, not the resistor corner.
* 10 uA at XMV's density
XSN   gn    vbp   vdd  vdd  sg13_lv_pmos w=10u l=0.3u ng=1
* L of XMRNC
XSN1  gn    gn    sn   vss  sg13_lv_nmos w=4.4u l=0.5u ng=1
* fold sink's L, W for vrefn ~0.14 V at ff, 1.08 V, 85 C (fold sinks' Vdsat 0.15 V)
XSN0  sn    gn    vss  vss  sg13_lv_nmos w=7.5u l=1u ng=1
* 10 uA at XMB0's density
XSP   gp    vbn   vss  vss  sg13_lv_nmos w=8u l=1u ng=1
* 1 uA/um, XMRPC's density
XSP1  gp    gp    sp   vdd  sg13_lv_pmos w=10u l=0.3u ng=1
* PMOS source's L, W for vdd - vrefp ~0.12 V at fast: further from vdd costs the PMOS boosters'
* phase margin at fast, nearer puts the PMOS sources in triode at the cold corners
XSP0  sp    gp    vdd  vdd  sg13_lv_pmos w=3.5u l=0.3u ng=1

* DECOUPLING
* vbp to vdd, so the large current sources' gate-drain coupling can't pump it and shift the output CM
XCBP  vbp   vdd   cap_cmim w=36u l=36u

* VCMI
* 10 uA into 30 kOhm, ~0.3 V, low enough for the PMOS tail to keep ~0.2 V at 1.08 V, -40 C
XMV   vcmi  vbp   vdd  vdd  sg13_lv_pmos w=10u l=0.3u ng=1
XRV   vcmi  vss   vss  rppd w=0.5u l=45u
* 2 pF, it feeds the top-plate switches
XCV   vcmi  vss   cap_cmim w=36u l=36u
.ends shira_bias
