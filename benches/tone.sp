* SHIRA tone bench: the whole stage on transistors with its next stage (shira_load) converts a
* full-scale 9.375 MHz tone at 20 MS/s: 8 warm-up conversions (the supply ramp and the common-mode
* loop's settling from it: at slow the output CM is still 60 mV high 2 conversions after the ramp), then
* 32 coherent samples (15 periods).
* Prints per sample `SAMPLE tone j vin dhi dlo vres`, read 0.1 ns before the load's top plates open;
* the post script benches/post/tone.py gives sfdr_db of the held samples (Vres + D Vref)/2.
.include $ROOT/benches/stage_fixture.sp
.option method=gear reltol=1e-4
.csparam vdd = {vdd}
.param sup0 = 0 t_ramp = 5n
* 0.5 V differential peak (full scale); the phase puts the sample of conversion 0 (23.55 ns) at 0.3 rad,
* so no sample lies within 15 mV of a threshold (8 conversions are 3.75 periods: the record starts at
* 0.3 + 1.5 pi rad, the same set of phases)
Vsp vsp 0 sin({vdd/2} 0.25 9.375Meg 0 0 -62.29)
Vsn vsn 0 sin({vdd/2} -0.25 9.375Meg 0 0 -62.29)
.save vsp vsn voutp voutn dhi dlo
.control
set num_threads=1
tran 0.1n 2000n 0 0.5n
let vind = v(vsp) - v(vsn)
let vres = v(voutp) - v(voutn)
let j = 0
while j < 32
  let k = j + 8
  let ts = k*50n + 23.55n
  let tr = k*50n + 48.4n
  meas tran vin_k find vind at=$&ts
  meas tran dhi_k find v(dhi) at=$&tr
  meas tran dlo_k find v(dlo) at=$&tr
  meas tran vres_k find vres at=$&tr
  echo "SAMPLE tone $&j $&vin_k $&dhi_k $&dlo_k $&vres_k"
  let j = j + 1
end
.endc
.end
