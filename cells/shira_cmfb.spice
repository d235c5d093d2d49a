* shira_cmfb: switched-capacitor common-mode feedback of shira_ota (refreshed-capacitor type).
* Sense caps Cs (100 fF cap_cmim) from each output to cmfb hold vcm - vbcm on average; in p1 (q1) each
* refresh cap Cr (100 fF, = Cs, so an error halves each cycle) is charged between vcm and vbcm, in p2 (q2)
* it is put across Cs (out to cmfb), so over cycles cmfb = vbcm + (output CM - vcm). Switches are small
* transmission gates (they pass mid-supply levels: each Cr needs ~5 ns of a 24 ns phase even at 66 kOhm;
* shown to settle at slow in the ota_cmfb bench: CM within 3 mV of vcm at the end of p2).
* Top plates (PLUS) on the cmfb side.
.subckt shira_cmfb outp outn cmfb vcm vbcm q1 q1b q2 q2b vdd vss
XCSP cmfb outp cap_cmim w=8.15u l=8.15u
XCSN cmfb outn cap_cmim w=8.15u l=8.15u
XCRP ap   bp   cap_cmim w=8.15u l=8.15u
XCRN an   bn   cap_cmim w=8.15u l=8.15u
* p1: Cr between vbcm (top) and vcm (bottom)
XS1PN ap q1  vbcm vss sg13_lv_nmos w=1u l=0.13u
XS1PP ap q1b vbcm vdd sg13_lv_pmos w=2u l=0.13u
XS2PN bp q1  vcm  vss sg13_lv_nmos w=1u l=0.13u
XS2PP bp q1b vcm  vdd sg13_lv_pmos w=2u l=0.13u
XS1NN an q1  vbcm vss sg13_lv_nmos w=1u l=0.13u
XS1NP an q1b vbcm vdd sg13_lv_pmos w=2u l=0.13u
XS2NN bn q1  vcm  vss sg13_lv_nmos w=1u l=0.13u
XS2NP bn q1b vcm  vdd sg13_lv_pmos w=2u l=0.13u
* p2: Cr across Cs
XS3PN ap q2  cmfb vss sg13_lv_nmos w=1u l=0.13u
XS3PP ap q2b cmfb vdd sg13_lv_pmos w=2u l=0.13u
XS4PN bp q2  outp vss sg13_lv_nmos w=1u l=0.13u
XS4PP bp q2b outp vdd sg13_lv_pmos w=2u l=0.13u
XS3NN an q2  cmfb vss sg13_lv_nmos w=1u l=0.13u
XS3NP an q2b cmfb vdd sg13_lv_pmos w=2u l=0.13u
XS4NN bn q2  outn vss sg13_lv_nmos w=1u l=0.13u
XS4NP bn q2b outn vdd sg13_lv_pmos w=2u l=0.13u
.ends shira_cmfb
