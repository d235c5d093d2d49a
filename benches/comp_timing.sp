SHIRA comparator timing: both comparators and the DAC control logic, decisions at the thresholds +-10 mV

.param va1=0.125 va2=0.125 vb1=-0.125 vb2=-0.125
.param t_ramp=5n t_p1=25n
.csparam vdd={vdd}
.options method=gear reltol=1e-4 noinit

.include $ROOT/benches/comp_fixture.sp

* LATE-DECISION TEST
* a second shira_dacctl on its own supply, so the idle current stays clean
* mid to pos at 106 ns, pos to mid at 112 ns, mid to neg at 118 ns, all while q2 is high
Vdd2 vdd2 0 PWL(0 0 {t_ramp} {vdd})
Vchl chls 0 PWL(0 0 106n 0 106.1n {vdd} 112n {vdd} 112.1n 0)
Vcll clls 0 PWL(0 0 {t_ramp} {vdd} 118n {vdd} 118.1n 0)
Rchl chls chl 50
Rcll clls cll 50
* own q2 and q2b sources, so the phase buffer keeps the stage's load; q2b starts low, as q2 rises at 0
Vq2l q2ls 0 PULSE(0 {vdd} 0 100p 100p 23.9n 50n)
Vq2bl q2bls 0 PULSE(0 {vdd} 24n 100p 100p 25.9n 50n)
Rq2l q2ls q2l 50
Rq2bl q2bls q2bl 50
Xdl chl cll q2l q2bl lpos lposb lmid lmidb lneg lnegb lhi llo vdd2 vss shira_dacctl
XLlp lpos 0 cparasitic c=60f
XLlpb lposb 0 cparasitic c=60f
XLlm lmid 0 cparasitic c=60f
XLlmb lmidb 0 cparasitic c=60f
XLln lneg 0 cparasitic c=60f
XLlnb lnegb 0 cparasitic c=60f
XLlhi lhi 0 cparasitic c=20f
XLllo llo 0 cparasitic c=20f

.save v(dp) v(dm) v(clkc) v(q1) v(q1b) v(q1e) v(q1eb) v(q2) v(q2b) i(vdd) i(vipa) i(vina) i(vipb) i(vinb)
+ v(chl) v(cll) v(lpos) v(lposb) v(lmid) v(lmidb) v(lneg) v(lnegb) v(dpos) v(dmid) v(dneg)
+ v(dhi) v(dlo) v(xcp.gp) v(xcp.gn) v(xcm.gp) v(xcm.gn)

.control
set num_threads=1
set vh = $&vdd
let vhalf = vdd/2
set vmid = $&vhalf

* THRESHOLD BISECTION
* nine one-cycle runs for both comparators at once, to 0.25 mV
* Each run starts from the zero state, so no memory of the last decision is measured.
set loa = 0.0625
set hia = 0.1875
set lob = -0.1875
set hib = -0.0625
set nok = 0
repeat 9
  let ma = ($loa + $hia)/2
  let mb = ($lob + $hib)/2
  set mida = $&ma
  set midb = $&mb
  alterparam va1 = $mida
  alterparam va2 = $mida
  alterparam vb1 = $midb
  alterparam vb2 = $midb
  reset
  tran 100p 62n
  meas tran dpa find v(dp) at=61n
  meas tran dmb find v(dm) at=61n
  if dpa > $vmid
    set hia = $mida
  else
    set loa = $mida
  end
  if dmb > $vmid
    set hib = $midb
  else
    set lob = $midb
  end
  destroy all
end
let tha = ($loa + $hia)/2
let thb = ($lob + $hib)/2
let thr_hi_mv = 1000*tha
let thr_lo_mv = 1000*thb
let e1 = abs(thr_hi_mv - 125)
let e2 = abs(thr_lo_mv + 125)
let threshold_error_mv = e1
if e2 > e1
  let threshold_error_mv = e2
end
print thr_hi_mv thr_lo_mv threshold_error_mv
* a search stuck at a window end found no threshold
if thr_hi_mv > 187 or thr_hi_mv < 63 or thr_lo_mv < -187 or thr_lo_mv > -63
  echo "ERROR: threshold outside the search window"
end
set thai = $&tha
set thbi = $&thb

* THREE-CYCLE RUN
* inputs at the thresholds +-10 mV
let a1 = tha - 0.01
let a2 = tha + 0.01
let b1 = thb - 0.01
let b2 = thb + 0.01
set sa1 = $&a1
set sa2 = $&a2
set sb1 = $&b1
set sb2 = $&b2
alterparam va1 = $sa1
alterparam va2 = $sa2
alterparam vb1 = $sb1
alterparam vb2 = $sb2
reset
tran 100p 160n
let vm = $vmid
* decisions, expected 0, 1, 0
meas tran d1a find v(dp) at=60n
meas tran d2a find v(dp) at=110n
meas tran d3a find v(dp) at=159n
meas tran d1b find v(dm) at=60n
meas tran d2b find v(dm) at=110n
meas tran d3b find v(dm) at=159n
let bad = (d1a gt vm) + (d2a lt vm) + (d3a gt vm) + (d1b gt vm) + (d2b lt vm) + (d3b gt vm)
* decision delay, clkc to d, both edges
meas tran tdra trig v(clkc) val=$vmid rise=1 td=95n targ v(dp) val=$vmid rise=1 td=95n
meas tran tdfa trig v(clkc) val=$vmid rise=1 td=145n targ v(dp) val=$vmid fall=1 td=145n
meas tran tdrb trig v(clkc) val=$vmid rise=1 td=95n targ v(dm) val=$vmid rise=1 td=95n
meas tran tdfb trig v(clkc) val=$vmid rise=1 td=145n targ v(dm) val=$vmid fall=1 td=145n
let delay_ps = 1e12*max(max(tdra, tdfa), max(tdrb, tdfb))
print delay_ps
* kickback, input charge from 0.2 ns before to 3 ns after clkc rises
meas tran clkr when v(clkc)=$vmid rise=1 td=95n
let tk1 = clkr - 0.2n
let tk2 = clkr + 3n
set stk1 = $&tk1
set stk2 = $&tk2
meas tran qkpa integ i(vipa) from=$stk1 to=$stk2
meas tran qkna integ i(vina) from=$stk1 to=$stk2
meas tran qkpb integ i(vipb) from=$stk1 to=$stk2
meas tran qknb integ i(vinb) from=$stk1 to=$stk2
let kick_fc = 1e15*max(max(abs(qkpa), abs(qkna)), max(abs(qkpb), abs(qknb)))
let kick_diff_fc = 1e15*max(abs(qkpa - qkna), abs(qkpb - qknb))
* tracking charge at the start of p1
meas tran qtpa integ i(vipa) from=74n to=80n
let track_fc = 1e15*abs(qtpa)
print kick_fc kick_diff_fc track_fc
* highest latch input gate, both comparators
meas tran g1 max v(xcp.gp) from=1n to=160n
meas tran g2 max v(xcp.gn) from=1n to=160n
meas tran g3 max v(xcm.gp) from=1n to=160n
meas tran g4 max v(xcm.gn) from=1n to=160n
let gate_max_v = max(max(g1, g2), max(g3, g4))
print gate_max_v
* idle supply current in p2
meas tran iidle avg i(vdd) from=60n to=72n
let static_ua = 1e6*abs(iidle)
print static_ua
* phase buffer edges, 10-90%
let v10 = 0.1*$vh
let v90 = 0.9*$vh
set s10 = $&v10
set s90 = $&v90
meas tran r1 trig v(q1) val=$s10 rise=1 td=70n targ v(q1) val=$s90 rise=1 td=70n
meas tran f1 trig v(q1) val=$s90 fall=1 td=95n targ v(q1) val=$s10 fall=1 td=95n
meas tran r1b trig v(q1b) val=$s10 rise=1 td=95n targ v(q1b) val=$s90 rise=1 td=95n
meas tran f1b trig v(q1b) val=$s90 fall=1 td=70n targ v(q1b) val=$s10 fall=1 td=70n
meas tran r1e trig v(q1e) val=$s10 rise=1 td=70n targ v(q1e) val=$s90 rise=1 td=70n
meas tran f1e trig v(q1e) val=$s90 fall=1 td=95n targ v(q1e) val=$s10 fall=1 td=95n
meas tran r1eb trig v(q1eb) val=$s10 rise=1 td=95n targ v(q1eb) val=$s90 rise=1 td=95n
meas tran f1eb trig v(q1eb) val=$s90 fall=1 td=70n targ v(q1eb) val=$s10 fall=1 td=70n
meas tran r2 trig v(q2) val=$s10 rise=1 td=95n targ v(q2) val=$s90 rise=1 td=95n
meas tran f2 trig v(q2) val=$s90 fall=1 td=70n targ v(q2) val=$s10 fall=1 td=70n
meas tran r2b trig v(q2b) val=$s10 rise=1 td=70n targ v(q2b) val=$s90 rise=1 td=70n
meas tran f2b trig v(q2b) val=$s90 fall=1 td=95n targ v(q2b) val=$s10 fall=1 td=95n
meas tran rck trig v(clkc) val=$s10 rise=1 td=95n targ v(clkc) val=$s90 rise=1 td=95n
meas tran fck trig v(clkc) val=$s90 fall=1 td=70n targ v(clkc) val=$s10 fall=1 td=70n
let e_a = max(max(max(r1, f1), max(r1b, f1b)), max(max(r1e, f1e), max(r1eb, f1eb)))
let e_b = max(max(max(r2, f2), max(r2b, f2b)), max(rck, fck))
let edge_ps = 1e12*max(e_a, e_b)
print edge_ps
* q1e fall to clkc rise, must be positive
meas tran skw trig v(q1e) val=$vmid fall=1 td=95n targ v(clkc) val=$vmid rise=1 td=95n
let skew_ps = 1e12*skw
print skew_ps
* LATE DECISION
* delay from chi or clo to the new DAC gate
meas tran dd1 trig v(chl) val=$vmid rise=1 targ v(lpos) val=$vmid rise=1 td=105n
meas tran dd2 trig v(chl) val=$vmid fall=1 targ v(lmid) val=$vmid rise=1 td=111n
meas tran dd3 trig v(cll) val=$vmid fall=1 targ v(lneg) val=$vmid rise=1 td=117n
let dac_delay_ps = 1e12*max(max(dd1, dd2), dd3)
print dac_delay_ps
* break before make, from the old gate's last node at 10% off to the new gate's first at 10% on
meas tran o1 when v(lmid)=$s10 fall=1 td=105n
meas tran o1b when v(lmidb)=$s90 rise=1 td=105n
meas tran n1 when v(lpos)=$s10 rise=1 td=105n
meas tran n1b when v(lposb)=$s90 fall=1 td=105n
meas tran o2 when v(lpos)=$s10 fall=1 td=111n
meas tran o2b when v(lposb)=$s90 rise=1 td=111n
meas tran n2 when v(lmid)=$s10 rise=1 td=111n
meas tran n2b when v(lmidb)=$s90 fall=1 td=111n
meas tran o3 when v(lmid)=$s10 fall=1 td=117n
meas tran o3b when v(lmidb)=$s90 rise=1 td=117n
meas tran n3 when v(lneg)=$s10 rise=1 td=117n
meas tran n3b when v(lnegb)=$s90 fall=1 td=117n
let g1 = min(n1, n1b) - max(o1, o1b)
let g2 = min(n2, n2b) - max(o2, o2b)
let g3 = min(n3, n3b) - max(o3, o3b)
let bbm_ps = 1e12*min(min(g1, g2), g3)
print bbm_ps
* clkc to the stage outputs dhi and dlo, both edges
meas tran clkr3 when v(clkc)=$vmid rise=1 td=145n
meas tran thr2 when v(dhi)=$vmid rise=1 td=95n
meas tran tlr2 when v(dlo)=$vmid rise=1 td=95n
meas tran thf3 when v(dhi)=$vmid fall=1 td=145n
meas tran tlf3 when v(dlo)=$vmid fall=1 td=145n
let dout_ps = 1e12*max(max(thr2 - clkr, tlr2 - clkr), max(thf3 - clkr3, tlf3 - clkr3))
print dout_ps
* q2 rise to the DAC gate dpos
meas tran dq2 trig v(q2) val=$vmid rise=1 td=95n targ v(dpos) val=$vmid rise=1 td=95n
let q2gate_ps = 1e12*dq2
print q2gate_ps
echo "thr_hi_mv = $&thr_hi_mv"
echo "thr_lo_mv = $&thr_lo_mv"
echo "threshold_error_mv = $&threshold_error_mv"
echo "delay_ps = $&delay_ps"
echo "dac_delay_ps = $&dac_delay_ps"
echo "bbm_ps = $&bbm_ps"
echo "kick_fc = $&kick_fc"
echo "static_ua = $&static_ua"
echo "edge_ps = $&edge_ps"
echo "skew_ps = $&skew_ps"
echo "dout_ps = $&dout_ps"
echo "q2gate_ps = $&q2gate_ps"
echo "wrong_decisions = $&bad"
echo "gate_max_v = $&gate_max_v"
* processor time of this run, for scripts/bench_times.py
shell python3 $ROOT/benches/post/cpu_time.py
.endc
.end
