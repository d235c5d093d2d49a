* SHIRA startup bench: the whole stage and its next stage from zero through a 100 ns supply ramp
.include $ROOT/benches/stage_fixture.sp
* reltol 2e-4 and chgtol 3e-14 give the cycles of reltol 1e-4 at slow and fast, with residues
* within 7 uV, and run 1.65x faster
.option method=gear reltol=2e-4 chgtol=3e-14
.csparam vdd = {vdd}
.param sup0 = 0 t_ramp = 100n
* The input alternates between -0.4 and +0.4 V, whose residues are large and of opposite sign, so a
* stuck OTA, bias or boost loop cannot pass.
Vsp vsp 0 pulse({vdd/2-0.2} {vdd/2+0.2} 30n 1n 1n 49n 100n)
Vsn vsn 0 pulse({vdd/2+0.2} {vdd/2-0.2} 30n 1n 1n 49n 100n)
.save vsp vsn voutp voutn dhi dlo
.control
set num_threads=1
* Stop after hold right conversions in a row, or after 25. A run cut short cannot pass, as the
* post script counts a final run shorter than hold as never settled.
let hold = 4
let nmax = 25
let right = 0
let k = 0
* STOPS
* "stop when time = t" can miss a breakpoint that ngspice lands a few fs short of, and the run then
* goes on to its end. Each stop is "time > t", deleted once it has fired, and checked. The six .save
* entries hold debug numbers 1 to 6, so the stops count from 7.
let stop_id = 7
let tnext = 48.5n
stop when time > 48.5n
tran 0.1n 1250n 0 0.5n uic
while k < nmax
  * stopped just after 48.5 ns of conversion k, 0.1 ns past its read instant
  let t_stop = time[length(time) - 1]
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
  let vind = v(vsp) - v(vsn)
  let vres = v(voutp) - v(voutn)
  let ts = k*50n + 23.4n
  let tr = k*50n + 48.4n
  meas tran vin_k find vind at=$&ts
  meas tran dhi_k find v(dhi) at=$&tr
  meas tran dlo_k find v(dlo) at=$&tr
  meas tran vres_k find vres at=$&tr
  echo "SAMPLE start $&k $&vin_k $&dhi_k $&dlo_k $&vres_k"
  * right means ideal decisions at full levels and a residue within 1 mV of 2 Vin - D Vref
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
  stop when time > $&tnext
  resume
end
* processor time for scripts/bench_times.py
shell python3 $ROOT/benches/post/cpu_time.py
.endc
.end
