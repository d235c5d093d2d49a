* shira_stage: the SHIRA IP, the 1.5-bit front-end stage of a 10-bit, 20 MS/s pipeline ADC.
* A parent: it holds the leaf blocks and the estimated loads of the wires between them, and is
* .included by the decks (not listed in signoff/shira.toml).
* Ports: vinp vinn (input, cm vcm), vrefp vrefn vcm (bench references), ibias (20 uA in), p1 p1e p2
* (bench phases), voutp voutn (residue), dhi dlo (decisions: dhi = Vin > +Vref/4, dlo = Vin > -Vref/4),
* vdd vss.
.subckt shira_stage vinp vinn vrefp vrefn vcm ibias p1 p1e p2 voutp voutn dhi dlo vdd vss
* --- phase buffers: switch gates and the comparator clock (from the top-plate gate drive, inverted)
Xph p1 p1e p2 q1 q1b q1e q1eb q2 q2b clkc vdd vss shira_phbuf
* --- four bootstrapped input switches, one for each capacitor, so the bottom plates part in p2
Xswsp vinp bsp q1 q1b vdd vss shira_bootsw
Xswfp vinp bfp q1 q1b vdd vss shira_bootsw
Xswsn vinn bsn q1 q1b vdd vss shira_bootsw
Xswfn vinn bfn q1 q1b vdd vss shira_bootsw
* --- flip-around MDAC network: Cs, Cf, top-plate, feedback, reset and DAC switches
Xsc bsp bsn bfp bfn xp xn voutp voutn vcmi vcm vrefp vrefn q1 q1b q1e q1eb q2 q2b
+ dpos dposb dmid dmidb dneg dnegb vdd vss shira_sc
* --- gain-boosted folded-cascode OTA, its SC common-mode feedback and its bias
Xota xp xn voutp voutn cmfb vbcm vbp vbpb vbn ibias vbrp vbrn vdd vss shira_ota
Xcmfb voutp voutn cmfb vcm vbcm q1 q1b q2 q2b vdd vss shira_cmfb
Xbias ibias vbcm vbp vbpb vbn vbrp vbrn vcmi vdd vss shira_bias
* --- two comparators on their own SC networks from the input; comp- has the reference ends swapped
Xchi vinp vinn vrefp vrefn vcm clkc q1 q1b q2 q2b chi vdd vss shira_comp
Xclo vinp vinn vrefn vrefp vcm clkc q1 q1b q2 q2b clo vdd vss shira_comp
* --- DAC control: decisions and p2 to the DAC switch gates, buffered dhi and dlo out
Xdac chi clo q2 q2b dpos dposb dmid dmidb dneg dnegb dhi dlo vdd vss shira_dacctl
* --- estimated wire loads between the blocks (kit cparasitic, ~0.1 fF/um of metal 2-3 routing):
* input nets reach four switches and two comparators (~150 um), outputs reach the OTA, CMFB, reset and
* feedback switches and the next stage (~200 um), the top plates are kept short (~50 um).
XWvinp vinp vss cparasitic c=15f
XWvinn vinn vss cparasitic c=15f
XWoutp voutp vss cparasitic c=20f
XWoutn voutn vss cparasitic c=20f
XWxp xp vss cparasitic c=5f
XWxn xn vss cparasitic c=5f
.ends shira_stage
