* SHIRA model parameter v_os: the whole stage and its next stage at Vin = 0
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/stage_fixture.sp
* tolerances of the residue bench
.option method=gear reltol=2e-4 chgtol=3e-14
.csparam vdd = {vdd}
* six conversions, as at slow the fifth still moved 0.11 mV from the fourth once the MDAC network
* and the comparators were drawn (the start-up tail halves each conversion)
.csparam n_conv = 6
.param sup0 = 0 t_ramp = 5n
Vsp vsp 0 pwl(0 0 {t_ramp} {vcm_in})
Vsn vsn 0 pwl(0 0 {t_ramp} {vcm_in})
.save vsp vsn voutp voutn dhi dlo
.control
set num_threads=1
let tstop = n_conv*50n
tran 0.1n $&tstop 0 0.5n
let vind = v(vsp) - v(vsn)
let vres = v(voutp) - v(voutn)
* read at 48.4 ns as the residue bench
let k = 0
while k < n_conv
  let ts = k*50n + 23.4n
  let tr = k*50n + 48.4n
  meas tran vin_k find vind at=$&ts
  meas tran dhi_k find v(dhi) at=$&tr
  meas tran dlo_k find v(dlo) at=$&tr
  meas tran vres_k find vres at=$&tr
  echo "SAMPLE vos $&k $&vin_k $&dhi_k $&dlo_k $&vres_k"
  let k = k + 1
end
.endc
.end
