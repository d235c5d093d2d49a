* SHIRA comparator bench fixture: both comparators, the phase buffer and the DAC control
* The including deck sets va1, va2, vb1, vb2, t_ramp and t_p1, the start of p1.
* SUPPLIES AND REFERENCES
* Every source ramps from zero, so the operating point is the zero solution (the top plates float and
* the latches balance in any other one). The first p2 resets the threshold networks after the ramp.
* references through 50 ohm, 20 pF decoupling
Vdd vdd 0 PWL(0 0 {t_ramp} {vdd})
Vss vss 0 0
Vcm0 cm0 0 PWL(0 0 {t_ramp} {vdd/2})
Vrp0 rp0 0 PWL(0 0 {t_ramp} {vdd/2+0.25})
Vrn0 rn0 0 PWL(0 0 {t_ramp} {vdd/2-0.25})
Rcm cm0 vcm 50
Rrp rp0 vrefp 50
Rrn rn0 vrefn 50
Ccm vcm 0 20p
Crp vrefp 0 20p
Crn vrefn 0 20p

* PHASES
* p2 first, so the threshold network starts from a reset
* 100 ps edges through 50 ohm
Vp1 p1s 0 PULSE(0 {vdd} {t_p1} 100p 100p 23.9n 50n)
Vp1e p1es 0 PULSE(0 {vdd} {t_p1} 100p 100p 23.4n 50n)
Vp2 p2s 0 PULSE(0 {vdd} 0 100p 100p {t_p1-1.1n} 50n)
Rp1 p1s p1 50
Rp1e p1es p1e 50
Rp2 p2s p2 50

* INPUTS
* one differential pair for each comparator, so one search does not disturb the other
* va1, va2, va1 in cycles 1 to 3, changing inside p2
Vipa ipas cm0 PWL(0 0 {t_ramp} {va1/2} 55n {va1/2} 55.2n {va2/2} 105n {va2/2} 105.2n {va1/2})
Vina inas cm0 PWL(0 0 {t_ramp} {-va1/2} 55n {-va1/2} 55.2n {-va2/2} 105n {-va2/2} 105.2n {-va1/2})
Vipb ipbs cm0 PWL(0 0 {t_ramp} {vb1/2} 55n {vb1/2} 55.2n {vb2/2} 105n {vb2/2} 105.2n {vb1/2})
Vinb inbs cm0 PWL(0 0 {t_ramp} {-vb1/2} 55n {-vb1/2} 55.2n {-vb2/2} 105n {-vb2/2} 105.2n {-vb1/2})
Ripa ipas vinpa 50
Rina inas vinna 50
Ripb ipbs vinpb 50
Rinb inbs vinnb 50

* THE BLOCKS
Xph p1 p1e p2 q1 q1b q1e q1eb q2 q2b clkc vdd vss shira_phbuf
* comp+ at +Vref/4, comp- at -Vref/4 with its reference ends swapped
Xcp vinpa vinna vrefp vrefn vcm clkc q1 q1b q2 q2b dp vdd vss shira_comp
Xcm vinpb vinnb vrefn vrefp vcm clkc q1 q1b q2 q2b dm vdd vss shira_comp
Xdac dp dm q2 q2b dpos dposb dmid dmidb dneg dnegb dhi dlo vdd vss shira_dacctl

* LOADS
* estimates of the rest of the stage on the phase lines
XLq1 q1 0 cparasitic c=90f
XLq1b q1b 0 cparasitic c=90f
XLq2 q2 0 cparasitic c=90f
XLq2b q2b 0 cparasitic c=90f
XLq1e q1e 0 cparasitic c=45f
XLq1eb q1eb 0 cparasitic c=45f
XLck clkc 0 cparasitic c=5f
* DAC gates, two switch gates each, and the logic on dhi and dlo
XLdp dpos 0 cparasitic c=60f
XLdpb dposb 0 cparasitic c=60f
XLdm dmid 0 cparasitic c=60f
XLdmb dmidb 0 cparasitic c=60f
XLdn dneg 0 cparasitic c=60f
XLdnb dnegb 0 cparasitic c=60f
XLdhi dhi 0 cparasitic c=20f
XLdlo dlo 0 cparasitic c=20f
