* SHIRA mismatch bench (one seeded sample a run): the whole stage with its next stage. Each
* comparator threshold is found by a bisection within the run, one conversion a step (7 steps from
* +-125 mV +-64 mV: 1 mV resolution; a threshold outside that window reads at its edge, beyond the
* 60 mV row); then 8 conversions at the sweep points either side of the thresholds (+-83.3 and
* +-166.7 mV) and at each found threshold +-1 mV. The input is stepped in the amplify phase (27 ns,
* after the decision is read) through 50 ohm. Prints `THRESH hi|lo volts` and
* `SAMPLE edge k vin dhi dlo vres`; the post script benches/post/mismatch.py gives
* threshold_error_mv, residue_peak_mv and residue_error_mv.
.include $ROOT/benches/stage_fixture.sp
.option method=gear reltol=1e-4
.csparam vdd = {vdd}
.param sup0 = 0 t_ramp = 5n
Vsp vsp 0 dc {vdd/2}
Vsn vsn 0 dc {vdd/2}
.save vsp vsn voutp voutn dhi dlo
.control
set num_threads=1
* bisection windows (volts, differential)
let lo_h = 0.061
let hi_h = 0.189
let lo_l = -0.189
let hi_l = -0.061
let vin_now = 0
let ncyc = 23
let k = 0
stop when time = 27n
tran 0.1n 1150n 0 0.5n
while k < ncyc - 1
  * stopped at k*50 ns + 27 ns: the decision of conversion k is on dhi, dlo
  let n = length(time)
  let dh = v(dhi)[n-1]
  let dl = v(dlo)[n-1]
  if k >= 1
    if k <= 7
      if dh > vdd/2
        let hi_h = vin_now
      else
        let lo_h = vin_now
      end
    end
  end
  if k >= 8
    if k <= 14
      if dl > vdd/2
        let hi_l = vin_now
      else
        let lo_l = vin_now
      end
    end
  end
  let thr_h = (lo_h + hi_h)/2
  let thr_l = (lo_l + hi_l)/2
  * the input of conversion k+1
  let kn = k + 1
  let vin_now = thr_h
  if kn >= 8
    let vin_now = thr_l
  end
  if kn = 15
    let vin_now = 1/12
  end
  if kn = 16
    let vin_now = -1/12
  end
  if kn = 17
    let vin_now = 2/12
  end
  if kn = 18
    let vin_now = -2/12
  end
  if kn = 19
    let vin_now = thr_h - 1m
  end
  if kn = 20
    let vin_now = thr_h + 1m
  end
  if kn = 21
    let vin_now = thr_l - 1m
  end
  if kn = 22
    let vin_now = thr_l + 1m
  end
  let vp = vdd/2 + vin_now/2
  let vn = vdd/2 - vin_now/2
  alter vsp dc = $&vp
  alter vsn dc = $&vn
  let k = k + 1
  let tnext = k*50n + 27n
  stop when time = $&tnext
  resume
end
* the last stop (conversion 22 at 27 ns): run to the end
resume
echo "THRESH hi $&thr_h"
echo "THRESH lo $&thr_l"
let vind = v(vsp) - v(vsn)
let vres = v(voutp) - v(voutn)
let k = 15
while k < ncyc
  let ts = k*50n + 23.4n
  let tr = k*50n + 48.4n
  meas tran vin_k find vind at=$&ts
  meas tran dhi_k find v(dhi) at=$&tr
  meas tran dlo_k find v(dlo) at=$&tr
  meas tran vres_k find vres at=$&tr
  echo "SAMPLE edge $&k $&vin_k $&dhi_k $&dlo_k $&vres_k"
  let k = k + 1
end
.endc
.end
