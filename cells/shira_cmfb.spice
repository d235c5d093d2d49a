* shira_cmfb: switched-capacitor common-mode feedback of shira_ota
.subckt shira_cmfb outp outn cmfb vcm vbcm q1 q1b q2 q2b vdd vss
* sense caps Cs and refresh caps Cr, 100 fF
* Cr equal to Cs halves a common-mode error each cycle. Top plates on the cmfb side.
XCSP cmfb outp cap_cmim w=8.15u l=8.15u
XCSN cmfb outn cap_cmim w=8.15u l=8.15u
XCRP ap   bp   cap_cmim w=8.15u l=8.15u
XCRN an   bn   cap_cmim w=8.15u l=8.15u
* Cr between vbcm and vcm in p1
* small transmission gates for mid-supply levels, Cr settles in ~5 ns of the phase
XS1PN ap q1  vbcm vss sg13_lv_nmos w=1u l=0.13u
XS1PP ap q1b vbcm vdd sg13_lv_pmos w=2u l=0.13u
XS2PN bp q1  vcm  vss sg13_lv_nmos w=1u l=0.13u
XS2PP bp q1b vcm  vdd sg13_lv_pmos w=2u l=0.13u
XS1NN an q1  vbcm vss sg13_lv_nmos w=1u l=0.13u
XS1NP an q1b vbcm vdd sg13_lv_pmos w=2u l=0.13u
XS2NN bn q1  vcm  vss sg13_lv_nmos w=1u l=0.13u
XS2NP bn q1b vcm  vdd sg13_lv_pmos w=2u l=0.13u
* Cr across Cs in p2
XS3PN ap q2  cmfb vss sg13_lv_nmos w=1u l=0.13u
XS3PP ap q2b cmfb vdd sg13_lv_pmos w=2u l=0.13u
XS4PN bp q2  outp vss sg13_lv_nmos w=1u l=0.13u
XS4PP bp q2b outp vdd sg13_lv_pmos w=2u l=0.13u
XS3NN an q2  cmfb vss sg13_lv_nmos w=1u l=0.13u
XS3NP an q2b cmfb vdd sg13_lv_pmos w=2u l=0.13u
XS4NN bn q2  outn vss sg13_lv_nmos w=1u l=0.13u
XS4NP bn q2b outn vdd sg13_lv_pmos w=2u l=0.13u
.ends shira_cmfb
