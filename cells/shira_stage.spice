* shira_stage: 1.5-bit front-end stage of a 10-bit, 20 MS/s pipeline ADC
.subckt shira_stage vinp vinn vrefp vrefn vcm ibias p1 p1e p2 voutp voutn dhi dlo vdd vss
* a parent cell, included by the decks and not listed as a cell
* phase buffers
Xph p1 p1e p2 q1 q1b q1e q1eb q2 q2b clkc vdd vss shira_phbuf
* bootstrapped input switches, one a capacitor, so the bottom plates part in p2
Xswsp vinp bsp q1 q1b vdd vss shira_bootsw
Xswfp vinp bfp q1 q1b vdd vss shira_bootsw
Xswsn vinn bsn q1 q1b vdd vss shira_bootsw
Xswfn vinn bfn q1 q1b vdd vss shira_bootsw
* flip-around MDAC network
Xsc bsp bsn bfp bfn xp xn voutp voutn vcmi vcm vrefp vrefn q1 q1b q1e q1eb q2 q2b
+ dpos dposb dmid dmidb dneg dnegb vdd vss shira_sc
* OTA, CMFB and bias, the ibias net doubling as the boosters' vbnb line
Xota xp xn voutp voutn cmfb vbcm vbp vbpb vbn ibias vbrp vbrn vdd vss shira_ota
Xcmfb voutp voutn cmfb vcm vbcm q1 q1b q2 q2b vdd vss shira_cmfb
Xbias ibias vbcm vbp vbpb vbn vbrp vbrn vcmi vdd vss shira_bias
* comparators, comp- with its reference ends swapped
Xchi vinp vinn vrefp vrefn vcm clkc q1 q1b q2 q2b chi vdd vss shira_comp
Xclo vinp vinn vrefn vrefp vcm clkc q1 q1b q2 q2b clo vdd vss shira_comp
* DAC control
Xdac chi clo q2 q2b dpos dposb dmid dmidb dneg dnegb dhi dlo vdd vss shira_dacctl
* estimated wire loads
* ~0.1 fF/um of metal 2-3, inputs ~150 um, outputs ~200 um, top plates ~50 um
XWvinp vinp vss cparasitic c=15f
XWvinn vinn vss cparasitic c=15f
XWoutp voutp vss cparasitic c=20f
XWoutn voutn vss cparasitic c=20f
XWxp xp vss cparasitic c=5f
XWxn xn vss cparasitic c=5f
.ends shira_stage
