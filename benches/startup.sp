* SHIRA startup bench: the whole stage and its next stage from a 100 ns supply ramp with every node
* at zero (uic). The input alternates between +0.4 and -0.4 V differential, whose ideal residues are
* large and of opposite sign (+-0.3 V, D = +-1), so a dead or stuck OTA, bias or boost loop can't
* pass. Prints `SAMPLE start k vin dhi dlo vres` for each conversion; the post script
* benches/post/startup.py gives cycles, the first conversion from which every later one has the
* ideal decision and a residue within 1 mV.
* The run ends once the figure is decided: after `hold` right conversions in a row (two of each input
* sign), or after 25 conversions. The post script counts a final run of right conversions shorter than
* hold as never settled, so a run cut short can't pass.
.include $ROOT/benches/stage_fixture.sp
* reltol 2e-4 and chgtol 3e-14 (1e-14 by default): the same cycles as at reltol 1e-4 at slow (4) and fast
* (3), each settled residue within 7 uV of that run's, 1.65 times faster
.option method=gear reltol=2e-4 chgtol=3e-14
.csparam vdd = {vdd}
.param sup0 = 0 t_ramp = 100n
* conversion 0 at -0.4 V; the input moves at 30 ns of each conversion with 1 ns edges
Vsp vsp 0 pulse({vdd/2-0.2} {vdd/2+0.2} 30n 1n 1n 49n 100n)
Vsn vsn 0 pulse({vdd/2+0.2} {vdd/2-0.2} 30n 1n 1n 49n 100n)
.save vsp vsn voutp voutn dhi dlo
.control
set num_threads=1
let hold = 4
let nmax = 25
let right = 0
let k = 0
stop when time = 48.5n
tran 0.1n 1250n 0 0.5n uic
while k < nmax
  * stopped 0.1 ns after the read instant of conversion k
  let vind = v(vsp) - v(vsn)
  let vres = v(voutp) - v(voutn)
  let ts = k*50n + 23.4n
  let tr = k*50n + 48.4n
  meas tran vin_k find vind at=$&ts
  meas tran dhi_k find v(dhi) at=$&tr
  meas tran dlo_k find v(dlo) at=$&tr
  meas tran vres_k find vres at=$&tr
  echo "SAMPLE start $&k $&vin_k $&dhi_k $&dlo_k $&vres_k"
  * right: both decisions at full logic levels and ideal (D = +1 above +Vref/4, -1 below -Vref/4),
  * residue within 1 mV of 2 Vin - D Vref
  let d_ideal = 0
  if vin_k > 0.125
    let d_ideal = 1
  end
  if vin_k < -0.125
    let d_ideal = -1
  end
  let ok = 0
  if abs(vres_k - (2*vin_k - d_ideal*0.5)) <= 1m
    let ok = 1
  end
  if d_ideal = 1
    if dhi_k < 0.8*vdd
      let ok = 0
    end
    if dlo_k < 0.8*vdd
      let ok = 0
    end
  end
  if d_ideal = -1
    if dhi_k > 0.2*vdd
      let ok = 0
    end
    if dlo_k > 0.2*vdd
      let ok = 0
    end
  end
  if ok = 1
    let right = right + 1
  else
    let right = 0
  end
  if right >= hold
    break
  end
  let k = k + 1
  let tnext = k*50n + 48.5n
  stop when time = $&tnext
  resume
end
* processor time of this run, for scripts/bench_times.py
shell python3 $ROOT/benches/post/cpu_time.py
.endc
.end
