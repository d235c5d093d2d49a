* SHIRA residue bench: the whole stage and its next stage on a 13-point DC sweep at 20 MS/s
.include $ROOT/benches/stage_fixture.sp
.include $ROOT/benches/stim/residue_stim.sp
* reltol 2e-4 and chgtol 3e-14 move error_mv by 6 uV at most against reltol 1e-4, and run 1.45x
* faster. Looser values moved it by 17 to 27 uV at fast.
.option method=gear reltol=2e-4 chgtol=3e-14
.csparam vdd = {vdd}
.param sup0 = 0 t_ramp = 5n

.save vsp vsn voutp voutn vcm dhi dlo i(Vdd) vinp vinn xdut.bsp xdut.bfp xdut.bsn xdut.bfn xdut.q1 xdut.q1b
+ xdut.q2 xdut.q2b xdut.dmid xdut.dmidb
+ xdut.xsc.gv xdut.xsc.tbv xdut.xsc.bbv xdut.xsc.pv xdut.xsc.xv xdut.xsc.gfp xdut.xsc.tbfp xdut.xsc.bbfp xdut.xsc.pfp
+ xdut.xsc.xfp xdut.xsc.gfn xdut.xsc.tbfn xdut.xsc.bbfn xdut.xsc.pfn xdut.xsc.xfn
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
* stress_v, the largest voltage across any two terminals of a device of the bootstrapped input switches
* and of the boosted switches of shira_sc, whose boost circuits are the input switch's (g, tb, bb, p, x)
define pair(a, b) vecmax(abs(a - b))
define boosta(g, tb, bb, p, x, ck, ckb, vd) max(max(max(pair(g, bb), pair(ckb, bb)), max(pair(ckb, 0), pair(bb, 0))), max(max(pair(g, vd), pair(g, tb)), max(pair(vd, tb), pair(p, g))))
define boostb(g, tb, bb, p, x, ck, ckb, vd) max(max(max(pair(p, tb), pair(ck, p)), max(pair(ck, vd), pair(p, vd))), max(max(pair(ck, bb), pair(p, bb)), max(max(pair(vd, x), pair(g, x)), max(pair(ckb, x), pair(x, bb)))))
define boost(g, tb, bb, p, x, ck, ckb, vd) max(boosta(g, tb, bb, p, x, ck, ckb, vd), boostb(g, tb, bb, p, x, ck, ckb, vd))
let stress_v = 0
foreach sw xswsp xswfp xswsn xswfn
  let sm = boost(v(xdut.{$sw}.g), v(xdut.{$sw}.tb), v(xdut.{$sw}.bb), v(xdut.{$sw}.p), v(xdut.{$sw}.x), v(xdut.q1), v(xdut.q1b), v(vdd))
  let stress_v = max(stress_v, sm)
end
* vcm DAC switches, on dmid, and the feedback switches, on q2
let sm = boost(v(xdut.xsc.gv), v(xdut.xsc.tbv), v(xdut.xsc.bbv), v(xdut.xsc.pv), v(xdut.xsc.xv), v(xdut.dmid), v(xdut.dmidb), v(vdd))
let stress_v = max(stress_v, sm)
let sm = boost(v(xdut.xsc.gfp), v(xdut.xsc.tbfp), v(xdut.xsc.bbfp), v(xdut.xsc.pfp), v(xdut.xsc.xfp), v(xdut.q2), v(xdut.q2b), v(vdd))
let stress_v = max(stress_v, sm)
let sm = boost(v(xdut.xsc.gfn), v(xdut.xsc.tbfn), v(xdut.xsc.bbfn), v(xdut.xsc.pfn), v(xdut.xsc.xfn), v(xdut.q2), v(xdut.q2b), v(vdd))
let stress_v = max(stress_v, sm)
* the main devices and XM9 of each input switch (Cs and Cf of each side) on the input and capacitor nets
foreach side p n
  foreach cap s f
    let vin = v(vin{$side})
    let g = v(xdut.xsw{$cap}{$side}.g)
    let bot = v(xdut.b{$cap}{$side})
    let sm = max(max(pair(g, vin), pair(g, bot)), max(pair(vin, bot), pair(vin, v(xdut.xsw{$cap}{$side}.bb))))
    let stress_v = max(stress_v, sm)
  end
end
* the main devices of the vcm and feedback switches and their XMV9, XMFP9 and XMFN9
let sm = max(max(pair(v(xdut.xsc.gv), v(vcm)), pair(v(xdut.xsc.gv), v(xdut.bsp))), pair(v(xdut.xsc.gv), v(xdut.bsn)))
let sm = max(sm, max(max(pair(v(vcm), v(xdut.bsp)), pair(v(vcm), v(xdut.bsn))), pair(v(vcm), v(xdut.xsc.bbv))))
let stress_v = max(stress_v, sm)
foreach side p n
  let g = v(xdut.xsc.gf{$side})
  let out = v(vout{$side})
  let bot = v(xdut.bf{$side})
  let sm = max(max(pair(g, out), pair(g, bot)), max(pair(out, bot), pair(out, v(xdut.xsc.bbf{$side}))))
  let sm = max(sm, max(pair(v(xdut.q2b), out), pair(v(xdut.q2b), bot)))
  let stress_v = max(stress_v, sm)
end
print stress_v
* processor time for scripts/bench_times.py
shell python3 $ROOT/benches/post/cpu_time.py
.endc
.end
