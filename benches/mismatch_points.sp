* SHIRA mismatch residue points (one seeded sample a run, second deck of the command bench mismatch):
* the whole stage (as in the search deck, without its next stage) converts the sweep points either side
* of the thresholds (+-83.3 and +-166.7 mV) and each threshold that benches/mismatch_search.sp found
* (thr_hi, thr_lo in thresholds.sp, written by benches/mismatch.py) +-1 mV, after n_warm warm-up
* conversions; the last warm-up is at thr_lo, the input that precedes these points when the search runs
* in the same deck. The input is stepped in the amplify phase (27 ns). Prints
* `SAMPLE edge k vin dhi dlo vres`.
* No next stage: with it (shira_load) residue_peak_mv differed by 0.02 mV at most and residue_error_mv
* by 22 uV (seeds 1 to 3 at slow), and a sample took 1.34 times the processor time. The stage is the first instance,
* as in the search deck, so both take the same mismatch draws.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/shira_stage.spice
.include $ROOT/benches/stage_sources.sp
.include $SIGNOFF_DIR/thresholds.sp
* reltol 2e-4 and chgtol 3e-14 (1e-14 by default): residue_peak_mv within 10 uV and residue_error_mv
* within 4 uV of the run at reltol 1e-4 (seeds 1 to 3 at slow); a sample 1.2 times faster
.option method=gear reltol=2e-4 chgtol=3e-14
.csparam vdd = {vdd}
.param sup0 = 0 t_ramp = 5n
Ibias 0 ibias pwl(0 {sup0*20u} {t_ramp} 20u)
Xdut vinp vinn vrefp vrefn vcm ibias p1 p1e p2 voutp voutn dhi dlo vdd 0 shira_stage
Cdhi dhi 0 20f
Cdlo dlo 0 20f
.csparam n_warm = 3
.csparam thr_h = {thr_hi}
.csparam thr_l = {thr_lo}
* input: the common mode ramps with the supplies, the differential step is altered in the run
Vspc vspc 0 pwl(0 {sup0*vcm_in} {t_ramp} {vcm_in})
Vsnc vsnc 0 pwl(0 {sup0*vcm_in} {t_ramp} {vcm_in})
Vspd vsp vspc dc 0
Vsnd vsn vsnc dc 0
.save vsp vsn voutp voutn dhi dlo
.control
set num_threads=1
let ncyc = n_warm + 8
let tstop = ncyc*50n
let k = 0
stop when time = 27n
tran 0.1n $&tstop 0 0.5n
while k < ncyc - 1
  * stopped at k*50 ns + 27 ns: set the input of conversion k+1
  let kn = k + 1
  let j = kn - n_warm
  let vin_now = 0
  if j = -1
    let vin_now = thr_l
  end
  if j = 0
    let vin_now = 1/12
  end
  if j = 1
    let vin_now = -1/12
  end
  if j = 2
    let vin_now = 2/12
  end
  if j = 3
    let vin_now = -2/12
  end
  if j = 4
    let vin_now = thr_h - 1m
  end
  if j = 5
    let vin_now = thr_h + 1m
  end
  if j = 6
    let vin_now = thr_l - 1m
  end
  if j = 7
    let vin_now = thr_l + 1m
  end
  let half = vin_now/2
  let mhalf = -vin_now/2
  alter vspd dc = $&half
  alter vsnd dc = $&mhalf
  let k = kn
  let tnext = k*50n + 27n
  stop when time = $&tnext
  resume
end
* the last stop (27 ns into the last conversion): run to the end
resume
let vind = v(vsp) - v(vsn)
let vres = v(voutp) - v(voutn)
let k = n_warm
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
