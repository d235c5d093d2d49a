* SHIRA bench sources
* The including deck sets sup0 and t_ramp and drives vsp and vsn. Supplies and references ramp from
* sup0 times their value to it at t_ramp. With sup0 = 0 and the inputs ramped alike, every source
* starts at zero and the operating point is the zero solution.
.param vcm_in = {vdd/2}
* supplies, vdd for the stage and vddl for the next stage
Vdd vdd 0 pwl(0 {sup0*vdd} {t_ramp} {vdd})
Vddl vddl 0 pwl(0 {sup0*vdd} {t_ramp} {vdd})
* references through 50 ohm, 20 pF decoupling
Vcm vcm_s 0 pwl(0 {sup0*vdd/2} {t_ramp} {vdd/2})
Rcm vcm_s vcm 50
Ccm vcm 0 20p
Vrp vrp_s 0 pwl(0 {sup0*(vdd/2+0.25)} {t_ramp} {vdd/2+0.25})
Rrp vrp_s vrefp 50
Crp vrefp 0 20p
Vrn vrn_s 0 pwl(0 {sup0*(vdd/2-0.25)} {t_ramp} {vdd/2-0.25})
Rrn vrn_s vrefn 50
Crn vrefn 0 20p
* phases, 100 ps edges through 50 ohm
* p1 0-24 ns, p1e 0-23.5 ns, p2 25-49 ns, p2e 25-48.5 ns
Vp1 p1_s 0 pulse(0 {vdd} 0 100p 100p 23.9n 50n)
Rp1 p1_s p1 50
Vp1e p1e_s 0 pulse(0 {vdd} 0 100p 100p 23.4n 50n)
Rp1e p1e_s p1e 50
Vp2 p2_s 0 pulse(0 {vdd} 25n 100p 100p 23.9n 50n)
Rp2 p2_s p2 50
Vp2e p2e_s 0 pulse(0 {vdd} 25n 100p 100p 23.4n 50n)
Rp2e p2e_s p2e 50
* input resistors
Rsp vsp vinp 50
Rsn vsn vinn 50
