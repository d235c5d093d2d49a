* switch: block bench of shira_bootsw and shira_sc (the MDAC switched-capacitor network).
* Prints
*   ron_ohm        bootstrapped switch: worst Ron at vcm and at the swing ends vcm +- 0.25 V
*   ron_or_ohm     the same over the +-0.3 V per side over-range
*   stress_v       bootstrapped switch: largest |vgs|, |vgd|, |vds| of any of its devices, every
*                  internal node watched, over 4 cycles of a +-0.3 V per side over-range input whose
*                  capacitor side is driven to the opposite extreme (-+0.35 V) in the other phase
*   fbron_ohm      shira_sc: worst Ron of the boosted feedback switches (output at vcm, vcm +- 0.25 V)
*                  and of the boosted vcm DAC switches
*   gate_off_v     bootstrapped switch: its gate 1 ns after each turn-off (must be ~0)
*   fb_gate_off_v  shira_sc: the boosted feedback and vcm switch gates 3 ns after q2 falls, with the
*                  outputs held at vcm +- 0.25 V (must be ~0: a boost circuit whose bottom-plate pull-down
*                  loses to the device tying it to the output stays on into the sampling phase)
*   off_err_mv     its capacitor side against the level driven onto it in the other phase
*   also ron_lo/mid/hi_ohm, fb_ron_lo/mid/hi_ohm, vcm_ron_ohm, and boot_vgs_hi_v / boot_vgs_lo_v (the
*   bootstrapped switch's gate-source voltage with its input at vcm+0.3 / vcm-0.3 V).
* Not in this bench: tracking linearity of a sampled sine (the residue and tone benches see it).
* Ron: each switch is held on between an ideal level and the same level + 10 mV; Ron = 10 mV / I.
* Transient step at most 100 ps (10 ps gave the same figures within 0.2 mV and 0.1 ohm, 5x slower).
* Phases as in the stage: ck high 0-24 ns of each 50 ns (first cycle at 50 ns, after a precharge
* phase), the other phase 25-49 ns; ideal pulses through 50 ohm with 100 ps edges.
.param vcmv={vdd/2}
.csparam vdd={vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vck  ckr  0 PULSE(0 {vdd} 50n 100p 100p 23.9n 50n)
Vckb ckbr 0 PULSE({vdd} 0 50n 100p 100p 23.9n 50n)
Rck  ckr  ck  50
Rckb ckbr ckb 50
Vco  cor  0 PULSE(0 {vdd} 25n 100p 100p 23.9n 50n)
Vcob cobr 0 PULSE({vdd} 0 25n 100p 100p 23.9n 50n)
Rco  cor  co  50
Rcob cobr cob 50

* ---- bootstrapped switch Ron at five levels (held on from 50 ns, read at 70 ns)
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

* ---- bootstrapped switch stress: input alternates vcm+0.3 / vcm-0.3 V (changes in the other phase,
* through 50 ohm); the 0.5 pF sampling cap is driven to the opposite extreme in the other phase by a
* second shira_bootsw, so each turn-on starts 0.65 V away from the input
Vsi si0 0 PWL(0 {vcmv+0.3} 36n {vcmv+0.3} 36.2n {vcmv-0.3} 86n {vcmv-0.3} 86.2n {vcmv+0.3}
+ 136n {vcmv+0.3} 136.2n {vcmv-0.3} 186n {vcmv-0.3} 186.2n {vcmv+0.3})
Rsi si0 si 50
Vso so0 0 PWL(0 {vcmv-0.35} 36n {vcmv-0.35} 36.2n {vcmv+0.35} 86n {vcmv+0.35} 86.2n {vcmv-0.35}
+ 136n {vcmv-0.35} 136.2n {vcmv+0.35} 186n {vcmv+0.35} 186.2n {vcmv-0.35})
Rso so0 sr 50
XS  si sc ck ckb vdd vss shira_bootsw
XR  sr sc co cob vdd vss shira_bootsw
XCs sc vss cap_cmim w=18.2u l=18.2u

* ---- shira_sc boosted switches, held on in the amplify phase (co = q2 = dmid), read at 95 ns
* XA: outputs at vcm+0.25 / vcm-0.25; XB: outputs at vcm. Feedback bottom plates 10 mV above the
* output, Cs bottom plates 10 mV above / below vcm (vcm DAC switches).
Vcmi vcmi 0 0.4
Vcm  vcm  0 {vcmv}
Vrp  vrefp 0 {vcmv+0.25}
Vrn  vrefn 0 {vcmv-0.25}
Vz   zero 0 0
Vone one 0 {vdd}
VoA_p oAp 0 {vcmv+0.25}
VoA_n oAn 0 {vcmv-0.25}
VfA_p fAp 0 {vcmv+0.25+dv}
VfA_n fAn 0 {vcmv-0.25+dv}
VsA_p sAp 0 {vcmv+dv}
VsA_n sAn 0 {vcmv-dv}
XA sAp sAn fAp fAn xAp xAn oAp oAn vcmi vcm vrefp vrefn cob co cob co co cob
+ zero one co cob zero one vdd vss shira_sc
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
tran 10p 250n 0 100p
* the +10 mV offset of the Ron sources (param dv)
let dv = 0.01
* ---- bootstrapped switch Ron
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
* ---- bootstrapped switch stress, each device (drain, gate, source) of XS, whole run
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
* off state: the switch gate 1 ns after each ck fall (4 turn-offs, two at each input extreme), and
* the capacitor side at the end of each other phase against the level driven onto it (a switch left
* on would drag it toward the input)
meas tran goff1 find v(xs.g) at=75n
meas tran goff2 find v(xs.g) at=125n
meas tran goff3 find v(xs.g) at=175n
meas tran goff4 find v(xs.g) at=225n
let gate_off_v = max(max(abs(goff1),abs(goff2)),max(abs(goff3),abs(goff4)))
echo "gate_off_v = $&gate_off_v"
let offd = abs(v(sc)-v(sr))
meas tran od1 find offd at=98.9n
meas tran od2 find offd at=148.9n
meas tran od3 find offd at=198.9n
let off_err_mv = 1000*max(max(od1,od2),od3)
echo "off_err_mv = $&off_err_mv"
let vgsw = g - vin
meas tran vgs_hi find vgsw at=70n
meas tran vgs_lo find vgsw at=120n
echo "boot_vgs_hi_v = $&vgs_hi"
echo "boot_vgs_lo_v = $&vgs_lo"
* ---- shira_sc boosted switches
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
* ---- shira_sc boosted switches off: co falls at ~99 ns and ~149 ns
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
