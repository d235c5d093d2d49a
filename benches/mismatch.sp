* SHIRA mismatch sample: threshold bisection and the residue points on the stage
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/shira_stage.spice
.include $ROOT/benches/stage_sources.sp
* reltol 2e-4 with chgtol 3e-14 runs 1.5x faster than reltol 1e-4 and found 22 of 24 thresholds
* (12 samples at slow) equal, the other two one and two 2 mV steps apart
.option method=gear reltol=2e-4 chgtol=3e-14
.csparam vdd = {vdd}
.param sup0 = 0 t_ramp = 5n

* STAGE WITHOUT ITS NEXT STAGE
Ibias 0 ibias pwl(0 {sup0*20u} {t_ramp} 20u)
Xdut vinp vinn vrefp vrefn vcm ibias p1 p1e p2 voutp voutn dhi dlo vdd 0 shira_stage
Cdhi dhi 0 20f
Cdlo dlo 0 20f

* INPUT
* the differential step is altered in the amplify phase (27 ns), after the decision
Vspc vspc 0 pwl(0 {sup0*vcm_in} {t_ramp} {vcm_in})
Vsnc vsnc 0 pwl(0 {sup0*vcm_in} {t_ramp} {vcm_in})
Vspd vsp vspc dc 0
Vsnd vsn vsnc dc 0
.save vsp vsn voutp voutn dhi dlo

.control
set num_threads=1

* conversion 0 warm-up, 1-6 high threshold, 7-12 low threshold, 13-16 sweep points, then any
* bisection bound that is a window edge (a threshold at the edge of its window) or that conversion 1
* or 2 tested
* windows +-64 mV about +-125 mV in six steps: 2 mV bounds, so the found threshold +-1 mV are the
* bounds, each converted by the search itself
let lo_h = 0.061
let hi_h = 0.189
let lo_l = -0.189
let hi_l = -0.061
let c_lo_h = -1
let c_hi_h = -1
let c_lo_l = -1
let c_hi_l = -1
let sweep = vector(4)
let sweep[0] = 1/12
let sweep[1] = -1/12
let sweep[2] = 2/12
let sweep[3] = -2/12
let extra = vector(4)
let n_extra = 0
let n_conv = 17
let vin_now = 0
let k = 0
* STOPS
* ngspice takes a time point up to a few tens of fs short of a breakpoint for the breakpoint itself,
* and "stop when time = t" then never fires (the run goes on to its end with the input unchanged).
* Each stop is therefore "time > t", deleted once it has fired, and the deck checks where it stopped.
* The six .save entries hold debug numbers 1 to 6, so the stops count from 7.
let stop_id = 7
let tnext = 27n
stop when time > 27n
tran 0.1n 1050n 0 0.5n

while k < n_conv - 1
  * stopped just after k*50 ns + 27 ns: the decision of conversion k is on dhi, dlo
  echo "STEP $&k $&vin_now"
  let n = length(time)
  let t_stop = time[n-1]
  if t_stop gt tnext + 1n
    echo "Error: the stop at $&tnext s was missed (the run is at $&t_stop s)"
    break
  end
  if t_stop lt tnext
    echo "Error: the run stopped at $&t_stop s, before $&tnext s"
    break
  end
  delete $&stop_id
  let stop_id = stop_id + 1
  let dh = v(dhi)[n-1]
  let dl = v(dlo)[n-1]
  if k >= 1
    if k <= 6
      if dh > vdd/2
        let hi_h = vin_now
        let c_hi_h = k
      else
        let lo_h = vin_now
        let c_lo_h = k
      end
    end
  end
  if k >= 7
    if k <= 12
      if dl > vdd/2
        let hi_l = vin_now
        let c_hi_l = k
      else
        let lo_l = vin_now
        let c_lo_l = k
      end
    end
  end

  * Bounds that no conversion tested are converted last, and so are those of conversions 1 and 2,
  * whose residue still carries the start-up tail (100 mV and more at slow for D = +-1).
  if k = 12
    if c_lo_h < 3
      let extra[n_extra] = lo_h
      let c_lo_h = 17 + n_extra
      let n_extra = n_extra + 1
    end
    if c_hi_h < 3
      let extra[n_extra] = hi_h
      let c_hi_h = 17 + n_extra
      let n_extra = n_extra + 1
    end
    if c_lo_l < 0
      let extra[n_extra] = lo_l
      let c_lo_l = 17 + n_extra
      let n_extra = n_extra + 1
    end
    if c_hi_l < 0
      let extra[n_extra] = hi_l
      let c_hi_l = 17 + n_extra
      let n_extra = n_extra + 1
    end
    let n_conv = 17 + n_extra
  end

  * the input of conversion k + 1
  let k = k + 1
  let vin_now = (lo_h + hi_h)/2
  if k >= 7
    let vin_now = (lo_l + hi_l)/2
  end
  if k >= 13
    if k <= 16
      let vin_now = sweep[k - 13]
    end
  end
  if k >= 17
    let vin_now = extra[k - 17]
  end
  let half = vin_now/2
  let mhalf = -vin_now/2
  alter vspd dc = $&half
  alter vsnd dc = $&mhalf
  let tnext = k*50n + 27n
  if k = n_conv - 1
    let tnext = k*50n + 49n
  end
  stop when time > $&tnext
  resume
end
echo "STEP $&k $&vin_now"
let n = length(time)
let t_stop = time[n-1]
if t_stop gt tnext + 1n
  echo "Error: the stop at $&tnext s was missed (the run is at $&t_stop s)"
end
if t_stop lt tnext
  echo "Error: the run stopped at $&t_stop s, before $&tnext s"
end

let thr_h = (lo_h + hi_h)/2
let thr_l = (lo_l + hi_l)/2
echo "THRESH hi $&thr_h"
echo "THRESH lo $&thr_l"

* RESIDUE POINTS
* the sweep points and the conversions at each found threshold +-1 mV
let vind = v(vsp) - v(vsn)
let vres = v(voutp) - v(voutn)
let points = vector(8)
let points[0] = 13
let points[1] = 14
let points[2] = 15
let points[3] = 16
let points[4] = c_lo_h
let points[5] = c_hi_h
let points[6] = c_lo_l
let points[7] = c_hi_l
let j = 0
while j < 8
  let c = points[j]
  let ts = c*50n + 23.4n
  let tr = c*50n + 48.4n
  meas tran vin_k find vind at=$&ts
  meas tran dhi_k find v(dhi) at=$&tr
  meas tran dlo_k find v(dlo) at=$&tr
  meas tran vres_k find vres at=$&tr
  echo "SAMPLE edge $&c $&vin_k $&dhi_k $&dlo_k $&vres_k"
  let j = j + 1
end
.endc
.end
