SHIRA comparator thresholds: both comparators clocked by the phase buffer, with the DAC control logic

* the inputs hold one level (va1 = va2) through the run
.param va1=0.125 va2=0.125 vb1=-0.125 vb2=-0.125
.param t_ramp=5n t_p1=25n
.csparam vdd={vdd}
.options method=gear reltol=1e-4 noinit

.include $ROOT/benches/comp_fixture.sp

.save v(dp) v(dm)

.control
set num_threads=1
let vhalf = vdd/2
set vmid = $&vhalf

* THRESHOLD BISECTION
* nine one-cycle runs for both comparators at once, to 0.25 mV
* Each run starts from the zero state, so no memory of the last decision is measured. The window
* (+-62.5 mV about each nominal threshold) is wider than the 60 mV row, so a comparator stuck at a
* window end fails it.
set loa = 0.0625
set hia = 0.1875
set lob = -0.1875
set hib = -0.0625
repeat 9
  let ma = ($loa + $hia)/2
  let mb = ($lob + $hib)/2
  set mida = $&ma
  set midb = $&mb
  alterparam va1 = $mida
  alterparam va2 = $mida
  alterparam vb1 = $midb
  alterparam vb2 = $midb
  reset
  tran 100p 62n
  meas tran dpa find v(dp) at=61n
  meas tran dmb find v(dm) at=61n
  if dpa > $vmid
    set hia = $mida
  else
    set loa = $mida
  end
  if dmb > $vmid
    set hib = $midb
  else
    set lob = $midb
  end
  destroy all
end
let tha = ($loa + $hia)/2
let thb = ($lob + $hib)/2
let thr_hi_mv = 1000*tha
let thr_lo_mv = 1000*thb
let e1 = abs(thr_hi_mv - 125)
let e2 = abs(thr_lo_mv + 125)
let threshold_error_mv = e1
if e2 > e1
  let threshold_error_mv = e2
end
print thr_hi_mv thr_lo_mv threshold_error_mv
* a search stuck at a window end found no threshold
if thr_hi_mv > 187 or thr_hi_mv < 63 or thr_lo_mv < -187 or thr_lo_mv > -63
  echo "ERROR: threshold outside the search window"
end
echo "thr_hi_mv = $&thr_hi_mv"
echo "thr_lo_mv = $&thr_lo_mv"
echo "threshold_error_mv = $&threshold_error_mv"
* processor time of this run, for scripts/bench_times.py
shell python3 $ROOT/benches/post/cpu_time.py
.endc
.end
