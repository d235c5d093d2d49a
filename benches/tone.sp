* SHIRA tone bench: the whole stage and its next stage on a full-scale 9.375 MHz tone at 20 MS/s
.include $ROOT/benches/stage_fixture.sp
* reltol 2e-4 moves sfdr_db by under 0.3 dB against 1e-4, and 5e-4 moved it 2.9 dB at fast
.option method=gear reltol=2e-4
.csparam vdd = {vdd}
.param sup0 = 0 t_ramp = 5n
* warm-up for the supply ramp and the common-mode loop
.csparam n_warm = 8
* full-scale tone, ramped in with the supplies
* The phase keeps every sample 15 mV or more from a threshold. The 32 samples hold 15 periods, so
* any warm-up count gives the same set of phases.
.param w_tone = {2*3.141592653589793*9.375Meg} ph_tone = {-62.29*3.141592653589793/180}
Bsp vsp 0 v = min(time/{t_ramp}, 1)*({vdd/2} + 0.25*sin({w_tone}*time + {ph_tone}))
Bsn vsn 0 v = min(time/{t_ramp}, 1)*({vdd/2} - 0.25*sin({w_tone}*time + {ph_tone}))
.save vsp vsn voutp voutn dhi dlo
.control
set num_threads=1
let tstop = (n_warm + 32)*50n
tran 0.1n $&tstop 0 0.5n
let vind = v(vsp) - v(vsn)
let vres = v(voutp) - v(voutn)
* 32 coherent samples after the warm-up, read 0.1 ns before the load's top plates open
let j = 0
while j < 32
  let k = j + n_warm
  let ts = k*50n + 23.55n
  let tr = k*50n + 48.4n
  meas tran vin_k find vind at=$&ts
  meas tran dhi_k find v(dhi) at=$&tr
  meas tran dlo_k find v(dlo) at=$&tr
  meas tran vres_k find vres at=$&tr
  echo "SAMPLE tone $&j $&vin_k $&dhi_k $&dlo_k $&vres_k"
  let j = j + 1
end
* processor time for scripts/bench_times.py
shell python3 $ROOT/benches/post/cpu_time.py
.endc
.end
