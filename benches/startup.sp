* SHIRA startup bench: the whole stage and its next stage from a 100 ns supply ramp with every node
* at zero (uic). The input alternates between +0.4 and -0.4 V differential, whose ideal residues are
* large and of opposite sign (+-0.3 V, D = +-1), so a dead or stuck OTA, bias or boost loop can't
* pass. Prints `SAMPLE start k vin dhi dlo vres` for each of 25 conversions; the post script
* benches/post/startup.py gives cycles, the first conversion from which every later one has the
* ideal decision and a residue within 1 mV.
.include $ROOT/benches/stage_fixture.sp
.option method=gear reltol=1e-4
.csparam vdd = {vdd}
.param sup0 = 0 t_ramp = 100n
* conversion 0 at -0.4 V; the input moves at 30 ns of each conversion with 1 ns edges
Vsp vsp 0 pulse({vdd/2-0.2} {vdd/2+0.2} 30n 1n 1n 49n 100n)
Vsn vsn 0 pulse({vdd/2+0.2} {vdd/2-0.2} 30n 1n 1n 49n 100n)
.save vsp vsn voutp voutn dhi dlo
.control
set num_threads=1
tran 0.1n 1250n 0 0.5n uic
let vind = v(vsp) - v(vsn)
let vres = v(voutp) - v(voutn)
let k = 0
while k < 25
  let ts = k*50n + 23.4n
  let tr = k*50n + 48.4n
  meas tran vin_k find vind at=$&ts
  meas tran dhi_k find v(dhi) at=$&tr
  meas tran dlo_k find v(dlo) at=$&tr
  meas tran vres_k find vres at=$&tr
  echo "SAMPLE start $&k $&vin_k $&dhi_k $&dlo_k $&vres_k"
  let k = k + 1
end
.endc
.end
