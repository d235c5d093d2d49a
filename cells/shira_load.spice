* shira_load: the next stage's sampling network, a load for our residue outputs (parent cell, included
* by the decks, not a listed leaf). It is a copy of our own front end without its OTA:
*  - its phase buffer runs on (p2, p2e, p1) in place of (p1, p1e, p2), so it tracks our residue
*    (inp/inn = our voutp/voutn) in our amplify phase, and its top plates open at p2e's fall;
*  - four shira_bootsw track inp/inn onto its Cs and Cf (one switch a capacitor);
*  - two shira_comp (thresholds +Vref/4 and -Vref/4) decide on its sample, and its shira_dacctl
*    drives its own DAC switches, so its Cs bottom plates go to vrefp/vcm/vrefn by its own decision
*    in its amplify phase (our p1), loading the references as a real next stage does;
*  - no OTA: its sc's outputs lop/lon are local nets (reset to vcm in its p1), its top plates lxp/lxn
*    float in its amplify phase and its Cf bottom plates hold their samples through the feedback
*    switch onto the floating local outputs.
* Ports: inp inn = the residue it samples; vrefp vrefn vcm = shared references; ibias = its own 20 uA
* bias input (a real next stage biases itself: its shira_bias makes its top-plate level vcmi); p1 p2
* p2e = the stage's bench phases (p2e: p2 falling 0.5 ns early).
.subckt shira_load inp inn vrefp vrefn vcm ibias p1 p2 p2e vdd vss
* its own bias: only vcmi is used (it has no OTA); the other lines are left unloaded
XBIAS ibias lvbcm lvbp lvbpb lvbn lvbrp lvbrn vcmi vdd vss shira_bias
* phase buffer with p2 -> its p1, p2e -> its p1e, p1 -> its p2
XPH  p2 p2e p1 lq1 lq1b lq1e lq1eb lq2 lq2b lclkc vdd vss shira_phbuf
* sampling switches, one a capacitor
XBSP inp lbsp lq1 lq1b vdd vss shira_bootsw
XBFP inp lbfp lq1 lq1b vdd vss shira_bootsw
XBSN inn lbsn lq1 lq1b vdd vss shira_bootsw
XBFN inn lbfn lq1 lq1b vdd vss shira_bootsw
* comparators: comp+ threshold +Vref/4 (rp, rn = vrefp, vrefn), comp- threshold -Vref/4
XCPH inp inn vrefp vrefn vcm lclkc lq1 lq1b lq2 lq2b lchi vdd vss shira_comp
XCPL inp inn vrefn vrefp vcm lclkc lq1 lq1b lq2 lq2b lclo vdd vss shira_comp
* DAC control from its own decisions; dhi/dlo outputs unloaded
XDAC lchi lclo lq2 lq2b ldpos ldposb ldmid ldmidb ldneg ldnegb ldhi ldlo vdd vss shira_dacctl
* MDAC capacitor network with local, undriven outputs
XSC  lbsp lbsn lbfp lbfn lxp lxn lop lon vcmi vcm vrefp vrefn lq1 lq1b lq1e lq1eb lq2 lq2b
+ ldpos ldposb ldmid ldmidb ldneg ldnegb vdd vss shira_sc
.ends shira_load
