* SHIRA tone bench: the whole stage on transistors with its next stage (shira_load) converts a
* full-scale 9.375 MHz tone at 20 MS/s: n_warm warm-up conversions (the supply ramp and the
* common-mode loop's settling from it), then 32 coherent samples (15 periods). Every source, the tone
* included, ramps up from zero in the first 5 ns, so the operating point is the zero solution.
* Prints per sample `SAMPLE tone j vin dhi dlo vres`, read 0.1 ns before the load's top plates open;
* the post script benches/post/tone.py gives sfdr_db of the held samples (Vres + D Vref)/2.
.include $ROOT/benches/stage_fixture.sp
* reltol 2e-4: sfdr_db within 0.3 dB of a 1e-4 run at slow and fast; 5e-4 moved it 2.9 dB at fast
.option method=gear reltol=2e-4
.csparam vdd = {vdd}
.param sup0 = 0 t_ramp = 5n
.csparam n_warm = 8
* 0.5 V differential peak (full scale); the phase (-62.29 degrees) puts the sample of conversion 0
* (23.55 ns) at 0.3 rad, so no sample lies within 15 mV of a threshold. A record of 32 samples holds
* 15 periods, so any warm-up count gives the same set of phases, in a rotated order.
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
* processor time of this run, for scripts/bench_times.py
shell python3 $ROOT/benches/post/cpu_time.py
.endc
.end
