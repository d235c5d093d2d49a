* SHIRA model deck: comparator thresholds off_hi and off_lo by bisection
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param va = 0.125 vb = -0.125
.param t_ramp = 5n
.csparam vdd = {vdd}
.options method=gear reltol=1e-4 noinit

* SUPPLIES AND REFERENCES
* Every source ramps from zero, so the operating point is the zero solution (the top plates float and
* the latches balance in any other one), and the opening p2 resets the threshold networks after it.
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Vss vss 0 0
Vcm0 cm0 0 pwl(0 0 {t_ramp} {vdd/2})
Vrp0 rp0 0 pwl(0 0 {t_ramp} {vdd/2+0.25})
Vrn0 rn0 0 pwl(0 0 {t_ramp} {vdd/2-0.25})
Rcm cm0 vcm 50
Rrp rp0 vrefp 50
Rrn rn0 vrefn 50
Ccm vcm 0 20p
Crp vrefp 0 20p
Crn vrefn 0 20p

* PHASES
* Each run opens with a short p2 that resets the threshold networks once the supplies are up, so p2
* ends at 9 ns. p1 keeps its full 24 ns, as a 14 ns p1 moved the thresholds by 1 to 2 mV.
Vp1 p1s 0 pulse(0 {vdd} 10n 100p 100p 23.9n 50n)
Vp1e p1es 0 pulse(0 {vdd} 10n 100p 100p 23.4n 50n)
Vp2 p2s 0 pwl(0 0 {t_ramp} {vdd} 8.9n {vdd} 9n 0)
Rp1 p1s p1 50
Rp1e p1es p1e 50
Rp2 p2s p2 50

* INPUTS
* one differential pair for each comparator
Vipa ipas cm0 pwl(0 0 {t_ramp} {va/2})
Vina inas cm0 pwl(0 0 {t_ramp} {-va/2})
Vipb ipbs cm0 pwl(0 0 {t_ramp} {vb/2})
Vinb inbs cm0 pwl(0 0 {t_ramp} {-vb/2})
Ripa ipas vinpa 50
Rina inas vinna 50
Ripb ipbs vinpb 50
Rinb inbs vinnb 50

* THE BLOCKS
Xph p1 p1e p2 q1 q1b q1e q1eb q2 q2b clkc vdd vss shira_phbuf
Xcp vinpa vinna vrefp vrefn vcm clkc q1 q1b q2 q2b dp vdd vss shira_comp
Xcm vinpb vinnb vrefn vrefp vcm clkc q1 q1b q2 q2b dm vdd vss shira_comp
Xdac dp dm q2 q2b dpos dposb dmid dmidb dneg dnegb dhi dlo vdd vss shira_dacctl

* LOADS
* the rest of the stage on the phase lines, the DAC switch gates and the logic on dhi and dlo
XLq1 q1 0 cparasitic c=90f
XLq1b q1b 0 cparasitic c=90f
XLq2 q2 0 cparasitic c=90f
XLq2b q2b 0 cparasitic c=90f
XLq1e q1e 0 cparasitic c=45f
XLq1eb q1eb 0 cparasitic c=45f
XLck clkc 0 cparasitic c=5f
XLdp dpos 0 cparasitic c=60f
XLdpb dposb 0 cparasitic c=60f
XLdm dmid 0 cparasitic c=60f
XLdmb dmidb 0 cparasitic c=60f
XLdn dneg 0 cparasitic c=60f
XLdnb dnegb 0 cparasitic c=60f
XLdhi dhi 0 cparasitic c=20f
XLdlo dlo 0 cparasitic c=20f

.save v(dp) v(dm)
.control
set num_threads=1
let vmid = vdd/2
let lo_a = 0.061
let hi_a = 0.189
let lo_b = -0.189
let hi_b = -0.061
* seven runs from +-125 mV +-64 mV to 1 mV, far finer than a sweep step
let k = 0
while k < 7
  let ma = (lo_a + hi_a)/2
  let mb = (lo_b + hi_b)/2
  alterparam va = $&ma
  alterparam vb = $&mb
  reset
  tran 100p 35.5n
  meas tran dpa find v(dp) at=35.5n
  meas tran dmb find v(dm) at=35.5n
  let da = dpa gt vmid
  let db = dmb gt vmid
  echo "STEP $&k $&ma $&da $&mb $&db"
  if da
    let hi_a = ma
  else
    let lo_a = ma
  end
  if db
    let hi_b = mb
  else
    let lo_b = mb
  end
  destroy all
  let k = k + 1
end
.endc
.end
