* SHIRA residue bench: the whole stage and its next stage on a 13-point DC sweep at 20 MS/s
.include $ROOT/benches/stage_fixture.sp
.include $ROOT/benches/stim/residue_stim.sp
* reltol 2e-4 and chgtol 3e-14 move error_mv by 6 uV at most against reltol 1e-4, and run 1.45x
* faster. Looser values moved it by 17 to 27 uV at fast.
.option method=gear reltol=2e-4 chgtol=3e-14
.csparam vdd = {vdd}
.param sup0 = 0 t_ramp = 5n

.save vsp vsn voutp voutn vcm dhi dlo i(Vdd) vinp vinn xdut.bsp xdut.bfp xdut.bsn xdut.bfn xdut.q1 xdut.q1b
+ xdut.xswsp.g xdut.xswsp.tb xdut.xswsp.bb xdut.xswsp.p xdut.xswsp.x xdut.xswfp.g xdut.xswfp.tb xdut.xswfp.bb xdut.xswfp.p xdut.xswfp.x xdut.xswsn.g xdut.xswsn.tb xdut.xswsn.bb xdut.xswsn.p xdut.xswsn.x xdut.xswfn.g xdut.xswfn.tb xdut.xswfn.bb xdut.xswfn.p xdut.xswfn.x
.control
set num_threads=1
let tstop = n_conv*50n
tran 0.1n $&tstop 0 0.5n
let vind = v(vsp) - v(vsn)
let vres = v(voutp) - v(voutn)
let vocm = (v(voutp) + v(voutn))/2 - v(vcm)
* read 0.1 ns before the load's top plates open
let k = 0
while k < n_conv
  let ts = k*50n + 23.4n
  let tr = k*50n + 48.4n
  meas tran vin_k find vind at=$&ts
  meas tran dhi_k find v(dhi) at=$&tr
  meas tran dlo_k find v(dlo) at=$&tr
  meas tran vres_k find vres at=$&tr
  meas tran vocm_k find vocm at=$&tr
  echo "SAMPLE cyc $&k $&vin_k $&dhi_k $&dlo_k $&vres_k $&vocm_k"
  let k = k + 1
end
* power over the 26 sweep conversions
let tp0 = n_warm*50n
let tp1 = (n_warm + 26)*50n
meas tran ivdd avg i(Vdd) from=$&tp0 to=$&tp1
let power_mw = -ivdd*vdd*1e3
print power_mw
* stress_v, the largest voltage across any two terminals of the input switches' devices
let stress_v = 0
foreach sw xswsp xswfp xswsn xswfn
  let g = v(xdut.{$sw}.g)
  let tb = v(xdut.{$sw}.tb)
  let bb = v(xdut.{$sw}.bb)
  let p = v(xdut.{$sw}.p)
  let x = v(xdut.{$sw}.x)
  let ck = v(xdut.q1)
  let ckb = v(xdut.q1b)
  let vd = v(vdd)
  let sm = vecmax(abs(g-bb))
  let sm = max(sm, vecmax(abs(ckb-bb)))
  let sm = max(sm, vecmax(abs(ckb)))
  let sm = max(sm, vecmax(abs(bb)))
  let sm = max(sm, vecmax(abs(g-vd)))
  let sm = max(sm, vecmax(abs(g-tb)))
  let sm = max(sm, vecmax(abs(vd-tb)))
  let sm = max(sm, vecmax(abs(p-g)))
  let sm = max(sm, vecmax(abs(p-tb)))
  let sm = max(sm, vecmax(abs(ck-p)))
  let sm = max(sm, vecmax(abs(ck-vd)))
  let sm = max(sm, vecmax(abs(p-vd)))
  let sm = max(sm, vecmax(abs(ck-bb)))
  let sm = max(sm, vecmax(abs(p-bb)))
  let sm = max(sm, vecmax(abs(vd-x)))
  let sm = max(sm, vecmax(abs(g-x)))
  let sm = max(sm, vecmax(abs(ckb-x)))
  let sm = max(sm, vecmax(abs(x-bb)))
  let stress_v = max(stress_v, sm)
end
* main switch and XM9 terminals on the input and capacitor nets
let sm = vecmax(abs(v(xdut.xswsp.g)-v(vinp)))
let sm = max(sm, vecmax(abs(v(xdut.xswsp.g)-v(xdut.bsp))))
let sm = max(sm, vecmax(abs(v(vinp)-v(xdut.bsp))))
let sm = max(sm, vecmax(abs(v(vinp)-v(xdut.xswsp.bb))))
let sm = max(sm, vecmax(abs(v(xdut.xswfp.g)-v(vinp))))
let sm = max(sm, vecmax(abs(v(xdut.xswfp.g)-v(xdut.bfp))))
let sm = max(sm, vecmax(abs(v(vinp)-v(xdut.bfp))))
let sm = max(sm, vecmax(abs(v(vinp)-v(xdut.xswfp.bb))))
let sm = max(sm, vecmax(abs(v(xdut.xswsn.g)-v(vinn))))
let sm = max(sm, vecmax(abs(v(xdut.xswsn.g)-v(xdut.bsn))))
let sm = max(sm, vecmax(abs(v(vinn)-v(xdut.bsn))))
let sm = max(sm, vecmax(abs(v(vinn)-v(xdut.xswsn.bb))))
let sm = max(sm, vecmax(abs(v(xdut.xswfn.g)-v(vinn))))
let sm = max(sm, vecmax(abs(v(xdut.xswfn.g)-v(xdut.bfn))))
let sm = max(sm, vecmax(abs(v(vinn)-v(xdut.bfn))))
let sm = max(sm, vecmax(abs(v(vinn)-v(xdut.xswfn.bb))))
let stress_v = max(stress_v, sm)
print stress_v
* processor time for scripts/bench_times.py
shell python3 $ROOT/benches/post/cpu_time.py
.endc
.end
