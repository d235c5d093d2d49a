* The cells of the bench (excerpt)
* shira_ota, extracted by the project
* shira_ota
.subckt shira_ota xp xn outp outn cmfb vbcm vbp vbpb vbn vbnb vrefp vrefn vdd vss
.ends
* shira_cmfb, extracted by the project
* shira_cmfb
.subckt shira_cmfb outp outn cmfb vcm vbcm q1 q1b q2 q2b vdd vss
.ends
* shira_sc
.subckt shira_sc bsp bsn bfp bfn xp xn outp outn vcmi vcm vrefp vrefn q1 q1b q1e q1eb q2 q2b dpos dposb dmid dmidb dneg dnegb vdd vss
.ends
