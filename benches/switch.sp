* SHIRA switch bench: shira_bootsw and the boosted switches of shira_sc
.param vcmv={vdd/2}
.csparam vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
* ck high from 50 ns after a precharge phase, co in the other phase
Vck  ckr  0 PULSE(0 {vdd} 50n 100p 100p 23.9n 50n)
Vckb ckbr 0 PULSE({vdd} 0 50n 100p 100p 23.9n 50n)
Rck  ckr  ck  50
Rckb ckbr ckb 50
Vco  cor  0 PULSE(0 {vdd} 25n 100p 100p 23.9n 50n)
Vcob cobr 0 PULSE({vdd} 0 25n 100p 100p 23.9n 50n)
Rco  cor  co  50
Rcob cobr cob 50

* BOOTSTRAPPED SWITCH RON
* five levels, each switch held on across dv, read at 70 ns
.param dv=10m
Vi1 i1 0 {vcmv-0.3}
Vo1 o1 0 {vcmv-0.3+dv}
X1 i1 o1 ck ckb vdd vss shira_bootsw
Vi2 i2 0 {vcmv-0.25}
Vo2 o2 0 {vcmv-0.25+dv}
X2 i2 o2 ck ckb vdd vss shira_bootsw
Vi3 i3 0 {vcmv}
Vo3 o3 0 {vcmv+dv}
X3 i3 o3 ck ckb vdd vss shira_bootsw
Vi4 i4 0 {vcmv+0.25}
Vo4 o4 0 {vcmv+0.25+dv}
X4 i4 o4 ck ckb vdd vss shira_bootsw
Vi5 i5 0 {vcmv+0.3}
Vo5 o5 0 {vcmv+0.3+dv}
X5 i5 o5 ck ckb vdd vss shira_bootsw

* BOOTSTRAPPED SWITCH STRESS
* input alternating vcm +- 0.3 V, cap driven to the opposite extreme in the other phase
Vsi si0 0 PWL(0 {vcmv+0.3} 36n {vcmv+0.3} 36.2n {vcmv-0.3} 86n {vcmv-0.3} 86.2n {vcmv+0.3}
+ 136n {vcmv+0.3} 136.2n {vcmv-0.3} 186n {vcmv-0.3} 186.2n {vcmv+0.3})
Rsi si0 si 50
Vso so0 0 PWL(0 {vcmv-0.35} 36n {vcmv-0.35} 36.2n {vcmv+0.35} 86n {vcmv+0.35} 86.2n {vcmv-0.35}
+ 136n {vcmv-0.35} 136.2n {vcmv+0.35} 186n {vcmv+0.35} 186.2n {vcmv-0.35})
Rso so0 sr 50
XS  si sc ck ckb vdd vss shira_bootsw
XR  sr sc co cob vdd vss shira_bootsw
XCs sc vss cap_cmim w=18.2u l=18.2u

* MDAC BOOSTED SWITCHES
* held on in the amplify phase with co as q2 and dmid, read at 95 ns
* levels
Vcmi vcmi 0 0.4
Vcm  vcm  0 {vcmv}
Vrp  vrefp 0 {vcmv+0.25}
Vrn  vrefn 0 {vcmv-0.25}
Vz   zero 0 0
Vone one 0 {vdd}
* XA outputs at vcm +- 0.25 V
VoA_p oAp 0 {vcmv+0.25}
VoA_n oAn 0 {vcmv-0.25}
VfA_p fAp 0 {vcmv+0.25+dv}
VfA_n fAn 0 {vcmv-0.25+dv}
VsA_p sAp 0 {vcmv+dv}
VsA_n sAn 0 {vcmv-dv}
XA sAp sAn fAp fAn xAp xAn oAp oAn vcmi vcm vrefp vrefn cob co cob co co cob
+ zero one co cob zero one vdd vss shira_sc
* XB outputs at vcm
VoB_p oBp 0 {vcmv}
VoB_n oBn 0 {vcmv}
VfB_p fBp 0 {vcmv+dv}
VfB_n fBn 0 {vcmv-dv}
XB sBp sBn fBp fBn xBp xBn oBp oBn vcmi vcm vrefp vrefn cob co cob co co cob
+ zero one zero one zero one vdd vss shira_sc
RsBp sBp vcm 1meg
RsBn sBn vcm 1meg

.options method=gear reltol=1e-4
.save i(vo1) i(vo2) i(vo3) i(vo4) i(vo5) v(si) v(sc) v(sr) v(ck) v(ckb) v(vdd)
+ v(xs.g) v(xs.tb) v(xs.bb) v(xs.p) v(xs.x)
+ i(vfa_p) i(vfa_n) i(vfb_p) i(vfb_n) i(vsa_p) i(vsa_n) v(xa.gfp) v(xa.gfn) v(xa.gv)
.control
set num_threads=1
* step at most 100 ps, 10 ps gave the same figures
tran 10p 250n 0 100p
* offset of the Ron sources, as dv
let dv = 0.01
* BOOTSTRAPPED SWITCH RON
meas tran i1 find i(vo1) at=70n
meas tran i2 find i(vo2) at=70n
meas tran i3 find i(vo3) at=70n
meas tran i4 find i(vo4) at=70n
meas tran i5 find i(vo5) at=70n
let r1 = dv/abs(i1)
let r2 = dv/abs(i2)
let r3 = dv/abs(i3)
let r4 = dv/abs(i4)
let r5 = dv/abs(i5)
let ron_ohm = max(max(r2,r3),r4)
let ron_or_ohm = max(max(r1,ron_ohm),r5)
echo "ron_lo_ohm = $&r2"
echo "ron_mid_ohm = $&r3"
echo "ron_hi_ohm = $&r4"
echo "ron_ohm = $&ron_ohm"
echo "ron_or_ohm = $&ron_or_ohm"
* BOOTSTRAPPED SWITCH STRESS
* each device of XS over the whole run
let vin = v(si)
let vo = v(sc)
let g = v(xs.g)
let tb = v(xs.tb)
let bb = v(xs.bb)
let p = v(xs.p)
let x = v(xs.x)
let vck = v(ck)
let vckb = v(ckb)
let vd = v(vdd)
let s_ms  = max(max(vecmax(abs(g-vo)), vecmax(abs(g-vin))), vecmax(abs(vin-vo)))
let s_m9  = max(max(vecmax(abs(g-bb)), vecmax(abs(g-vin))), vecmax(abs(vin-bb)))
let s_m7  = max(max(vecmax(abs(vckb)), vecmax(abs(vckb-bb))), vecmax(abs(bb)))
let s_m3  = max(max(vecmax(abs(g-tb)), vecmax(abs(g-vd))), vecmax(abs(vd-tb)))
let s_m4  = max(max(vecmax(abs(p-tb)), vecmax(abs(p-g))), vecmax(abs(g-tb)))
let s_m5  = max(max(vecmax(abs(vck-vd)), vecmax(abs(vck-p))), vecmax(abs(p-vd)))
let s_m6a = max(max(vecmax(abs(vck-bb)), vecmax(abs(vck-p))), vecmax(abs(p-bb)))
let s_m6b = max(max(vecmax(abs(g-bb)), vecmax(abs(g-p))), vecmax(abs(p-bb)))
let s_m13 = max(max(vecmax(abs(vd-x)), vecmax(abs(vd-g))), vecmax(abs(g-x)))
let s_m10 = max(max(vecmax(abs(vckb-bb)), vecmax(abs(vckb-x))), vecmax(abs(x-bb)))
print s_ms s_m9 s_m7 s_m3 s_m4 s_m5 s_m6a s_m6b s_m13 s_m10
let stress_v = max(max(max(s_ms,s_m9),max(s_m7,s_m3)),max(max(s_m4,s_m5),max(s_m6a,s_m6b)))
let stress_v = max(stress_v, max(s_m13,s_m10))
echo "stress_v = $&stress_v"
* off state, the gate 1 ns after each ck fall
meas tran goff1 find v(xs.g) at=75n
meas tran goff2 find v(xs.g) at=125n
meas tran goff3 find v(xs.g) at=175n
meas tran goff4 find v(xs.g) at=225n
let gate_off_v = max(max(abs(goff1),abs(goff2)),max(abs(goff3),abs(goff4)))
echo "gate_off_v = $&gate_off_v"
* cap side against the level driven onto it, dragged toward the input by a leaky switch
let offd = abs(v(sc)-v(sr))
meas tran od1 find offd at=98.9n
meas tran od2 find offd at=148.9n
meas tran od3 find offd at=198.9n
let off_err_mv = 1000*max(max(od1,od2),od3)
echo "off_err_mv = $&off_err_mv"
* boosted gate-source voltage at both input extremes
let vgsw = g - vin
meas tran vgs_hi find vgsw at=70n
meas tran vgs_lo find vgsw at=120n
echo "boot_vgs_hi_v = $&vgs_hi"
echo "boot_vgs_lo_v = $&vgs_lo"
* MDAC BOOSTED SWITCHES
meas tran ifa_p find i(vfa_p) at=95n
meas tran ifa_n find i(vfa_n) at=95n
meas tran ifb_p find i(vfb_p) at=95n
meas tran isa_p find i(vsa_p) at=95n
meas tran isa_n find i(vsa_n) at=95n
let rf_hi = dv/abs(ifa_p)
let rf_lo = dv/abs(ifa_n)
let rf_mid = dv/abs(ifb_p)
let rv_p = dv/abs(isa_p)
let rv_n = dv/abs(isa_n)
echo "fb_ron_hi_ohm = $&rf_hi"
echo "fb_ron_mid_ohm = $&rf_mid"
echo "fb_ron_lo_ohm = $&rf_lo"
echo "vcm_ron_ohm = $&rv_p"
let fbron_ohm = max(max(max(rf_hi,rf_lo),rf_mid),max(rv_p,rv_n))
echo "fbron_ohm = $&fbron_ohm"
* gates 3 ns after co falls
* A boost circuit whose bottom-plate pull-down loses stays on into the sampling phase.
meas tran gfp1 find v(xa.gfp) at=102n
meas tran gfn1 find v(xa.gfn) at=102n
meas tran gv1 find v(xa.gv) at=102n
meas tran gfp2 find v(xa.gfp) at=152n
meas tran gfn2 find v(xa.gfn) at=152n
meas tran gv2 find v(xa.gv) at=152n
let fb_gate_off_v = max(max(max(abs(gfp1),abs(gfn1)),abs(gv1)),max(max(abs(gfp2),abs(gfn2)),abs(gv2)))
echo "fb_gate_off_v = $&fb_gate_off_v"
.endc
.end
