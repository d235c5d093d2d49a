* SHIRA model deck: comparator thresholds off_hi and off_lo by bisection
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
* the inputs hold one level (va1 = va2) through the run
.param va1 = 0.125 va2 = 0.125 vb1 = -0.125 vb2 = -0.125
.param t_ramp = 5n t_p1 = 10n
.csparam vdd = {vdd}
.options method=gear reltol=1e-4 noinit

* A short opening p2 resets the threshold networks once the sources, ramped from zero, are up (the top
* plates float and the latches balance in any other operating point). p1 keeps its full 24 ns, as a
* 14 ns p1 moved the thresholds by 1 to 2 mV.
.include $ROOT/benches/comp_fixture.sp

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
  alterparam va1 = $&ma
  alterparam va2 = $&ma
  alterparam vb1 = $&mb
  alterparam vb2 = $&mb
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
