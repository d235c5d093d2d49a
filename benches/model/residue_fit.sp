* SHIRA model agreement: the residue bench's whole stage and sweep, read at four instants
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/stage_fixture.sp
.include $ROOT/benches/stim/residue_stim.sp
* tolerances of the residue bench
.option method=gear reltol=2e-4 chgtol=3e-14
.csparam vdd = {vdd}
* the sweep without its over-range points
.csparam n_fit = 29
.param sup0 = 0 t_ramp = 5n
.save vsp vsn voutp voutn dhi dlo
.control
set num_threads=1
let tstop = n_fit*50n
tran 0.1n $&tstop 0 0.5n
let vind = v(vsp) - v(vsn)
let vres = v(voutp) - v(voutn)
* read at 28, 31 and 35 ns, where slewing and settling show, and at 48.4 ns as the residue bench
let k = 0
while k < n_fit
  let ts = k*50n + 23.4n
  let t1 = k*50n + 28n
  let t2 = k*50n + 31n
  let t3 = k*50n + 35n
  let tr = k*50n + 48.4n
  meas tran vin_k find vind at=$&ts
  meas tran dhi_k find v(dhi) at=$&tr
  meas tran dlo_k find v(dlo) at=$&tr
  meas tran v1_k find vres at=$&t1
  meas tran v2_k find vres at=$&t2
  meas tran v3_k find vres at=$&t3
  meas tran vr_k find vres at=$&tr
  echo "SAMPLE cyc $&k $&vin_k $&dhi_k $&dlo_k $&v1_k $&v2_k $&v3_k $&vr_k"
  let k = k + 1
end
.endc
.end
