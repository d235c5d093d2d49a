* shira_load: the next stage's sampling network, the load of the residue outputs
.subckt shira_load inp inn vrefp vrefn vcm ibias p1 p2 p2e vdd vss
* The front end without its OTA, on the other phases. It decides on its sample and loads the
* references in our p1 as a real next stage does.
* own bias, only vcmi used
XBIAS ibias lvbcm lvbp lvbpb lvbn lvbrp lvbrn vcmi vdd vss shira_bias
* phase buffer, p2 as its p1, p2e as its p1e, p1 as its p2
XPH  p2 p2e p1 lq1 lq1b lq1e lq1eb lq2 lq2b lclkc vdd vss shira_phbuf
* sampling switches, one a capacitor
XBSP inp lbsp lq1 lq1b vdd vss shira_bootsw
XBFP inp lbfp lq1 lq1b vdd vss shira_bootsw
XBSN inn lbsn lq1 lq1b vdd vss shira_bootsw
XBFN inn lbfn lq1 lq1b vdd vss shira_bootsw
* comparators, thresholds +Vref/4 and -Vref/4
XCPH inp inn vrefp vrefn vcm lclkc lq1 lq1b lq2 lq2b lchi vdd vss shira_comp
XCPL inp inn vrefn vrefp vcm lclkc lq1 lq1b lq2 lq2b lclo vdd vss shira_comp
* DAC control, dhi and dlo unloaded
XDAC lchi lclo lq2 lq2b ldpos ldposb ldmid ldmidb ldneg ldnegb ldhi ldlo vdd vss shira_dacctl
* MDAC network, outputs lop and lon left local
* With no OTA, its top plates float in its amplify phase and its Cf samples stay on the outputs.
XSC  lbsp lbsn lbfp lbfn lxp lxn lop lon vcmi vcm vrefp vrefn lq1 lq1b lq1e lq1eb lq2 lq2b
+ ldpos ldposb ldmid ldmidb ldneg ldnegb vdd vss shira_sc
.ends shira_load
