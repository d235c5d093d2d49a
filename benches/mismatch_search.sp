* SHIRA mismatch threshold search (one seeded sample a run, first deck of the command bench
* mismatch): the whole stage without its next stage, fed as in the other benches. Each comparator
* threshold is found by a bisection, one conversion a step: conversion 0 is warm-up, 1-7 search the high
* threshold and 8-14 the low one (7 steps from +-125 mV +-64 mV: 1 mV resolution; a threshold outside
* that window reads at its edge, beyond the 60 mV row). The input is stepped in the amplify phase
* (27 ns, after the decision is read). Prints `STEP k vin` (the input of each conversion) and
* `THRESH hi|lo volts`.
* The comparators need their stage around them: a deck of the comparators alone found other thresholds
* (3 and 7 mV off for one sample), while the next stage does not move them. The stage is the first
* instance here as in benches/mismatch_points.sp, so it takes the same mismatch draws in both decks (the
* kit draws in netlist order from one seeded stream).
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/shira_stage.spice
.include $ROOT/benches/stage_sources.sp
* reltol 1e-4: at 2e-4 one sample's low threshold, which sits on a step of the search, read 1 mV
* lower, and the run was only 1.1x faster at slow
.option method=gear reltol=1e-4
.csparam vdd = {vdd}
.param sup0 = 0 t_ramp = 5n
Ibias 0 ibias pwl(0 {sup0*20u} {t_ramp} 20u)
Xdut vinp vinn vrefp vrefn vcm ibias p1 p1e p2 voutp voutn dhi dlo vdd 0 shira_stage
Cdhi dhi 0 20f
Cdlo dlo 0 20f
* input: the common mode ramps with the supplies, the differential step is altered in the run
Vspc vspc 0 pwl(0 {sup0*vcm_in} {t_ramp} {vcm_in})
Vsnc vsnc 0 pwl(0 {sup0*vcm_in} {t_ramp} {vcm_in})
Vspd vsp vspc dc 0
Vsnd vsn vsnc dc 0
.save vsp vsn dhi dlo
.control
set num_threads=1
* bisection windows (volts, differential)
let lo_h = 0.061
let hi_h = 0.189
let lo_l = -0.189
let hi_l = -0.061
let vin_now = 0
let k = 0
stop when time = 27n
tran 0.1n 728n 0 0.5n
while k < 15
  * stopped at k*50 ns + 27 ns: the decision of conversion k is on dhi, dlo
  echo "STEP $&k $&vin_now"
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
    if dl > vdd/2
      let hi_l = vin_now
    else
      let lo_l = vin_now
    end
  end
  let thr_h = (lo_h + hi_h)/2
  let thr_l = (lo_l + hi_l)/2
  let k = k + 1
  if k < 15
    * the input of conversion k
    let vin_now = thr_h
    if k >= 8
      let vin_now = thr_l
    end
    let half = vin_now/2
    let mhalf = -vin_now/2
    alter vspd dc = $&half
    alter vsnd dc = $&mhalf
    let tnext = k*50n + 27n
    stop when time = $&tnext
    resume
  end
end
resume
echo "THRESH hi $&thr_h"
echo "THRESH lo $&thr_l"
.endc
.end
