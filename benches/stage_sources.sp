* SHIRA bench sources: supplies, references, phases and the 50 ohm input resistors of the stage,
* included by benches/stage_fixture.sp and by the mismatch threshold deck (benches/mismatch_search.sp).
* The including deck supplies the input sources at nodes vsp and vsn, and sets the parameters sup0 and
* t_ramp: supplies and references start at sup0 times their value and reach it at t_ramp (sup0 = 1 for
* a steady supply). With sup0 = 0 and the inputs ramped alike, every source is zero at t = 0 and the
* operating point is the plain zero solution.
.param vcm_in = {vdd/2}
* --- supplies: the stage's vdd (measured for power) and the next stage's own vddl
Vdd vdd 0 pwl(0 {sup0*vdd} {t_ramp} {vdd})
Vddl vddl 0 pwl(0 {sup0*vdd} {t_ramp} {vdd})
* --- references through 50 ohm, each decoupled by 20 pF (bench)
Vcm vcm_s 0 pwl(0 {sup0*vdd/2} {t_ramp} {vdd/2})
Rcm vcm_s vcm 50
Ccm vcm 0 20p
Vrp vrp_s 0 pwl(0 {sup0*(vdd/2+0.25)} {t_ramp} {vdd/2+0.25})
Rrp vrp_s vrefp 50
Crp vrefp 0 20p
Vrn vrn_s 0 pwl(0 {sup0*(vdd/2-0.25)} {t_ramp} {vdd/2-0.25})
Rrn vrn_s vrefn 50
Crn vrefn 0 20p
* --- phases: 100 ps edges through 50 ohm; p1 0-24 ns, p1e 0-23.5 ns, p2 25-49 ns, p2e 25-48.5 ns
Vp1 p1_s 0 pulse(0 {vdd} 0 100p 100p 23.9n 50n)
Rp1 p1_s p1 50
Vp1e p1e_s 0 pulse(0 {vdd} 0 100p 100p 23.4n 50n)
Rp1e p1e_s p1e 50
Vp2 p2_s 0 pulse(0 {vdd} 25n 100p 100p 23.9n 50n)
Rp2 p2_s p2 50
Vp2e p2e_s 0 pulse(0 {vdd} 25n 100p 100p 23.4n 50n)
Rp2e p2e_s p2e 50
* --- input through 50 ohm
Rsp vsp vinp 50
Rsn vsn vinn 50
