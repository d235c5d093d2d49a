* loop: shira_ota + shira_cmfb + shira_bias + the MDAC network (shira_sc) held in the amplify state (p2)
* with the next stage's sampling network as load. Prints beta, T and the OTA's own gain A = T/beta below
* the dominant pole (dc_gain_db), the differential loop (pm_deg, probes in antiphase), the CM loop
* (cm_pm_deg, probes in phase), the four boost loops (boost_pm_deg, boost_speed_ratio), the gain with the
* outputs held at +-0.25 V per side (swing_gain_db), vds - vdsat there of the low side's NMOS sink and
* cascode and the high side's PMOS source and cascode, and the OTA unity-gain frequency with its load.
* Main loops: Middlebrook/Tian double injection (0 V source and 0 A current source at the OTA outputs,
* two AC runs): Tv = -v(ota side)/v(network side), Ti = Iinj/i(probe) - 1, T = (Tv Ti - 1)/(Tv + Ti + 2).
* Boost loops (inside shira_ota, no break possible): return ratio of each booster's transconductance from
* current injections at the cascode source and gate and a replica booster (see the boost section below).
* Bench-only DC paths (the clocking sets these capacitor nodes): each OTA input through 1e12 H to
* vcmi + (its output - vcm - vsw) (a DC-only unity feedback; vsw offsets the outputs for swing_gain_db),
* and cmfb through 1e12 H to vbcm + (output CM - vcm), the CMFB's cycle-steady state. Inductors, not
* resistors, so that junction and gate leakage leave no DC error; they resonate below 1 Hz and are
* > 6e15 Ohm at the 1 kHz where T and beta are read (40x below the dominant pole; at lower
* frequencies the off switches' subthreshold leakage, real but irrelevant within a 24 ns phase, eats beta).
* The boosted switches' boot caps of shira_sc are held at 0.8 vdd (their charge-shared level) the same way.
* Operating-point check, printed before the AC runs: op_ok = 1 when both outputs are within 20 mV of vcm
* and every cascode (and the tail) has vds above 0.1 V (sat_margin, the least of them; src_margin reports
* the fold current sources, which the boosters hold near their own Vdsat by design). When op_ok = 0 the deck sets
* dc_gain_db, pm_deg and swing_gain_db to 0, so the run fails its rows.
* Load per side: the next stage's Cs and Cf (0.5 pF cap_cmim each) through ~150 Ohm rppd (its bootstrapped
* switches) to its top plates at 0.3 V, plus 0.2 pF (cparasitic) of comparators and wiring.
.param vcmv={vdd/2}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib 0 ibias dc 20u
Vcm vcm0 0 {vcmv}
Rcm vcm0 vcm 50
Ccm vcm 0 20p
Vrp vrp0 0 {vcmv+0.25}
Rrp vrp0 vrefp_b 50
Crp vrefp_b 0 20p
Vrn vrn0 0 {vcmv-0.25}
Rrn vrn0 vrefn_b 50
Crn vrefn_b 0 20p
* phase lines held in the amplify state: q2 = vdd, q1 = q1e = 0, dmid = vdd, dpos = dneg = 0
Vhi hi 0 {vdd}
Vlo lo 0 0
XBIAS ibias vbcm vbp vbpb vbn vrefp vrefn vcmi vdd vss shira_bias
XOTA xp xn op on cmfb vbcm vbp vbpb vbn ibias vrefp vrefn vdd vss shira_ota
XCMFB outp outn cmfb vcm vbcm lo hi hi lo vdd vss shira_cmfb
XSC bsp bsn bfp bfn xp xn outp outn vcmi vcm vrefp_b vrefn_b lo hi lo hi hi lo lo hi hi lo lo hi vdd vss shira_sc
* --- loop probes at the OTA outputs (ota side op/on, network side outp/outn)
Vpp op outp dc 0 ac 0
Vpn on outn dc 0 ac 0
Ipp 0 op dc 0 ac 0
Ipn 0 on dc 0 ac 0
* --- boost-loop injections (cascode sources fn*/fp*, cascode gates gn*/gp* inside the OTA)
Ibs1 0 xota.fnp dc 0 ac 0
Ibg1 0 xota.gnp dc 0 ac 0
Ibs2 0 xota.fnn dc 0 ac 0
Ibg2 0 xota.gnn dc 0 ac 0
Ibs3 0 xota.fpp dc 0 ac 0
Ibg3 0 xota.gpp dc 0 ac 0
Ibs4 0 xota.fpn dc 0 ac 0
Ibg4 0 xota.gpn dc 0 ac 0
* --- replica boosters for Gm(f): same cells and bias lines, input and output held at the in-circuit levels
XRB1 rin1 vrefn rout1 vbp vbpb vbn ibias vdd vss shira_boost_n
XRB2 rin2 vrefn rout2 vbp vbpb vbn ibias vdd vss shira_boost_n
XRB3 rin3 vrefp rout3 vbp vbpb vbn ibias vdd vss shira_boost_p
XRB4 rin4 vrefp rout4 vbp vbpb vbn ibias vdd vss shira_boost_p
Vri1 rin1 0 dc 0.13 ac 0
Vri2 rin2 0 dc 0.13 ac 0
Vri3 rin3 0 dc {vdd-0.13} ac 0
Vri4 rin4 0 dc {vdd-0.13} ac 0
Vro1 rout1 0 dc 0.5
Vro2 rout2 0 dc 0.5
Vro3 rout3 0 dc 0.6
Vro4 rout4 0 dc 0.6
* --- load per side: next stage's Cs and Cf (0.5 pF cap_cmim each) through its on switches (~150 Ohm
* --- rppd for a bootstrapped switch, ~300 Ohm for its top-plate switch to its vcmi), comparators+wiring
.param wl=18.26u
XLRP1 outp lp1 vss rppd w=4u l=2u
XLCP1 lt lp1 cap_cmim w={wl} l={wl}
XLRP2 outp lp2 vss rppd w=4u l=2u
XLCP2 lt lp2 cap_cmim w={wl} l={wl}
XLRN1 outn ln1 vss rppd w=4u l=2u
XLCN1 lt ln1 cap_cmim w={wl} l={wl}
XLRN2 outn ln2 vss rppd w=4u l=2u
XLCN2 lt ln2 cap_cmim w={wl} l={wl}
XLRT lt ltv vss rppd w=4u l=4u
Vlt ltv 0 {0.3}
XLPP outp vss cparasitic c=200f
XLPN outn vss cparasitic c=200f
* --- bench-only DC paths
Vswp swp vcmi dc 0
Vswn swn vcmi dc 0
Exp xfp swp outp vcm 1
Exn xfn swn outn vcm 1
Lxp xfp xp 1e12
Lxn xfn xn 1e12
Ec1 cm1 vbcm outp vcm 0.5
Ec2 cm2 cm1 outn vcm 0.5
Lcf cm2 cmfb 1e12
* boosted switches of shira_sc (feedback bfp-outp, bfn-outn and the vcm DAC switches): their boot caps
* are charged in the other phase; here each top plate is held 0.8 vdd above its bottom plate (the
* charge-shared level, Vgs = k vdd with k ~0.8) through 1e12 H
Ebfp tbfp0 0 xsc.bbfp 0 1
Vbfp tbfpx tbfp0 {0.8*vdd}
Lbfp tbfpx xsc.tbfp 1e12
Ebfn tbfn0 0 xsc.bbfn 0 1
Vbfn tbfnx tbfn0 {0.8*vdd}
Lbfn tbfnx xsc.tbfn 1e12
Ebv tbv0 0 xsc.bbv 0 1
Vbv tbvx tbv0 {0.8*vdd}
Lbv tbvx xsc.tbv 1e12
* --- saturation probes: copies of the low side's NMOS sink (XMNA1) and cascode (XMN2P) and the high
* --- side's PMOS source (XMP1N) and cascode (XMP2N), sizes as in shira_ota, each terminal held by an
* --- E-source at its device's node voltage. Their vdss is the Vdsat of the device they copy. The
* --- extracted netlist renumbers its devices, so the devices' own operating points can't be read by name.
Eqsd qsd 0 xota.fnp 0 1
Eqsg qsg 0 vbcm 0 1
XQS qsd qsg 0 0 sg13_lv_nmos w=600u l=1u ng=60
Eqcd qcd 0 outp 0 1
Eqcg qcg 0 xota.gnp 0 1
Eqcs qcs 0 xota.fnp 0 1
XQC qcd qcg qcs 0 sg13_lv_nmos w=120u l=0.3u ng=12
Eqdd qdd 0 vdd 0 1
Eqpd qpd 0 xota.fpn 0 1
Eqpg qpg 0 vbp 0 1
XQP qpd qpg qdd qdd sg13_lv_pmos w=250u l=0.3u ng=25
Eqqd qqd 0 outn 0 1
Eqqg qqg 0 xota.gpn 0 1
Eqqs qqs 0 xota.fpn 0 1
XQQ qqd qqg qqs qdd sg13_lv_pmos w=140u l=0.2u ng=14
.options method=gear reltol=1e-4
.csparam vdd={vdd}
* A guess for the signal path alone. The bias lines and the fold nodes get none, as the fold nodes
* follow the replica references of shira_bias. The outputs' guess is the swing point (outp low): the
* operating point at vcm converges from it as well, and at slow the swing point converges only from a
* guess near it.
.nodeset v(outp)={vcmv-0.25} v(outn)={vcmv+0.25} v(op)={vcmv-0.25} v(on)={vcmv+0.25} v(xp)=0.3 v(xn)=0.3 v(cmfb)=0.4
+ v(xota.gnp)=0.5 v(xota.gnn)=0.5 v(xota.gpp)={vdd-0.6} v(xota.gpn)={vdd-0.6} v(xota.tl)=0.8
.control
set num_threads=1
let vcmv = vdd/2
* ================= operating point and its check
op
let ocm = (v(outp)+v(outn))/2
let oerr = abs(v(outp)-vcmv)
if abs(v(outn)-vcmv) > oerr
  let oerr = abs(v(outn)-vcmv)
end
let out_err_mv = 1000*oerr
* drain-source voltages from node voltages, less 0.1 V, the Vds,sat that the weak- and
* moderate-inversion sizing allows: an extracted netlist renumbers its devices, so their operating
* points can't be read by name
let vdsat_max = 0.1
let m1 = v(outp) - v(xota.fnp) - vdsat_max
let m2 = v(outn) - v(xota.fnn) - vdsat_max
let m3 = v(xota.fpp) - v(outp) - vdsat_max
let m4 = v(xota.fpn) - v(outn) - vdsat_max
let m5 = v(xota.fnp) - vdsat_max
let m6 = v(vdd) - v(xota.fpp) - vdsat_max
let m7 = v(vdd) - v(xota.tl) - vdsat_max
* every cascode and the tail must be saturated (margin above 0); the fold sources, whose drains the
* boosters hold near their own Vdsat by design, are reported (src_margin) and not gated
let mv = vector(5)
let mv[0] = m1
let mv[1] = m2
let mv[2] = m3
let mv[3] = m4
let mv[4] = m7
let sat_margin = vecmin(mv)
let src_margin = m5
if m6 < m5
  let src_margin = m6
end
let op_ok = 1
if oerr > 0.02
  let op_ok = 0
end
if sat_margin < 0
  let op_ok = 0
end
let out_cm_err_mv = 1000*(ocm - vcmv)
let idd_ua = -1e6*i(vdd)
echo "node: outp $&v(outp) outn $&v(outn) xp $&v(xp) vcmi $&v(vcmi) cmfb $&v(cmfb) vbcm $&v(vbcm)"
echo "node: fnp $&v(xota.fnp) fpp $&v(xota.fpp) gnp $&v(xota.gnp) gpp $&v(xota.gpp) tl $&v(xota.tl) vrefn $&v(vrefn) vrefp $&v(vrefp)"
echo "margins: $&m1 $&m2 $&m3 $&m4 $&m5 $&m6 $&m7"
* replica boosters to the in-circuit levels
let tmpv = v(xota.fnp)
alter vri1 dc = $&tmpv
let tmpv = v(xota.fnn)
alter vri2 dc = $&tmpv
let tmpv = v(xota.fpp)
alter vri3 dc = $&tmpv
let tmpv = v(xota.fpn)
alter vri4 dc = $&tmpv
let tmpv = v(xota.gnp)
alter vro1 dc = $&tmpv
let tmpv = v(xota.gnn)
alter vro2 dc = $&tmpv
let tmpv = v(xota.gpp)
alter vro3 dc = $&tmpv
let tmpv = v(xota.gpn)
alter vro4 dc = $&tmpv
print op_ok out_err_mv sat_margin src_margin out_cm_err_mv idd_ua
let tmp_op_ok = op_ok
set c_op_ok = "$&tmp_op_ok"
let tmp_sat_margin = sat_margin
set c_sat_margin = "$&tmp_sat_margin"
let tmp_out_cm_err_mv = out_cm_err_mv
set c_out_cm_err_mv = "$&tmp_out_cm_err_mv"
let tmp_idd_ua = idd_ua
set c_idd_ua = "$&tmp_idd_ua"
* ================= differential loop (antiphase probes) and common-mode loop (in phase)
source $ROOT/benches/loop_measure.ngs
* ================= boost loops: return ratio of each booster's transconductance
* Run A injects 1 A at the cascode source s, run B at the cascode gate g (the booster output): the 2x2
* impedance matrix of (g, s) in the whole circuit, inverted, gives its admittance matrix Y. A replica of
* the same booster cell, on the same bias lines with its input and output held at the in-circuit levels,
* gives Gm(f), the booster's short-circuit transconductance (current into g per volt at s), which enters
* Y as Ygs = Yp - Gm. The return ratio of that source is RR = Gm Ysg / (Ygg Yss - (Ygs + Gm) Ysg)
* (det Y = det Y|Gm=0 x (1 + RR)), the loop gain that a break at the booster output would show.
alter vri1 acmag=1
alter vri2 acmag=1
alter vri3 acmag=1
alter vri4 acmag=1
ac dec 20 1k 10g
let gm1 = i(vro1)/v(rin1)
let gm2 = i(vro2)/v(rin2)
let gm3 = i(vro3)/v(rin3)
let gm4 = i(vro4)/v(rin4)
set pg = $curplot
alter vri1 acmag=0
alter vri2 acmag=0
alter vri3 acmag=0
alter vri4 acmag=0
foreach k 1 2 3 4
  if $k = 1
    set gn = xota.gnp
    set sn = xota.fnp
  end
  if $k = 2
    set gn = xota.gnn
    set sn = xota.fnn
  end
  if $k = 3
    set gn = xota.gpp
    set sn = xota.fpp
  end
  if $k = 4
    set gn = xota.gpn
    set sn = xota.fpn
  end
  alter ibs$k acmag=1
  ac dec 20 1k 10g
  let z12 = v($gn)
  let z22 = v($sn)
  set pa = $curplot
  alter ibs$k acmag=0
  alter ibg$k acmag=1
  ac dec 20 1k 10g
  alter ibg$k acmag=0
  let z11 = v($gn)
  let z21 = v($sn)
  let z12 = {$pa}.z12
  let z22 = {$pa}.z22
  let gmb = {$pg}.gm$k
  let dz = z11*z22 - z12*z21
  let ygg = z22/dz
  let yss = z11/dz
  let ygs = -z12/dz
  let ysg = -z21/dz
  let rr = gmb*ysg/(ygg*yss - (ygs + gmb)*ysg)
  let lbm = mag(rr)
  let lbp = 180/pi*cph(rr)
  meas ac bfc_k when lbm=1 fall=1
  meas ac bph_k find lbp at=bfc_k
  let bgain_db = 20*log10(lbm[0])
  let bpm_k = 180 + bph_k
  let rr0 = real(rr[0])
  echo "boost loop $k: gain_db $&bgain_db (RR at 1 kHz $&rr0) fc_mhz $&bfc_k pm $&bpm_k"
  let tmp_bpm = bpm_k
  set c_bpm$k = "$&tmp_bpm"
  let tmp_bfc = bfc_k
  set c_bfc$k = "$&tmp_bfc"
end
* least boost phase margin and slowest boost crossover
let bpms = vector(4)
let bfcs = vector(4)
let bpms[0] = $c_bpm1
let bpms[1] = $c_bpm2
let bpms[2] = $c_bpm3
let bpms[3] = $c_bpm4
let bfcs[0] = $c_bfc1
let bfcs[1] = $c_bfc2
let bfcs[2] = $c_bfc3
let bfcs[3] = $c_bfc4
let tmp_boost_pm_deg = vecmin(bpms)
set c_boost_pm_deg = "$&tmp_boost_pm_deg"
let tmp_boost_speed_ratio = vecmin(bfcs)/$c_loop_fc
set c_boost_speed_ratio = "$&tmp_boost_speed_ratio"
* ================= gain with the outputs held at +-0.25 V per side
* One polarity (outp high): the bench circuit is symmetric (no mismatch here), and a second operating
* point across the swing fails to converge at slow from the first one.
alter vswp dc=0.25
alter vswn dc=-0.25
op
echo "swing: outp $&v(outp) outn $&v(outn)"
* vds - vdsat at the swing point: the DC feedback puts outp at the bottom (low side) and outn at the top
let swing_sink_margin = v(xota.fnp) - @n.xqs.nsg13_lv_nmos[vdss]
let swing_cascode_margin = v(outp) - v(xota.fnp) - @n.xqc.nsg13_lv_nmos[vdss]
let swing_psource_margin = v(vdd) - v(xota.fpn) - abs(@n.xqp.nsg13_lv_pmos[vdss])
let swing_pcascode_margin = v(xota.fpn) - v(outn) - abs(@n.xqq.nsg13_lv_pmos[vdss])
let qs_vdss = @n.xqs.nsg13_lv_nmos[vdss]
let qc_vdss = @n.xqc.nsg13_lv_nmos[vdss]
let qp_vdss = @n.xqp.nsg13_lv_pmos[vdss]
let qq_vdss = @n.xqq.nsg13_lv_pmos[vdss]
echo "swing: fnp $&v(xota.fnp) fpn $&v(xota.fpn) vdsat sink $&qs_vdss cascode $&qc_vdss psource $&qp_vdss pcascode $&qq_vdss"
print swing_sink_margin swing_cascode_margin swing_psource_margin swing_pcascode_margin
alter vpp acmag=1
alter vpn acmag=-1
ac lin 2 1k 1.1k
let tv = -(v(op)-v(on))/(v(outp)-v(outn))
set ps = $curplot
alter vpp acmag=0
alter vpn acmag=0
alter ipp acmag=1
alter ipn acmag=-1
ac lin 2 1k 1.1k
alter ipp acmag=0
alter ipn acmag=0
let ti = 2/(i(vpp)-i(vpn)) - 1
let tv = {$ps}.tv
let ts = (tv*ti - 1)/(tv + ti + 2)
let tsm = vecmax(mag(ts))
let tmp_swing_gain_db = 20*log10(tsm/$c_beta)
let adir = mag(({$ps}.v(op)-{$ps}.v(on))/({$ps}.v(xp)-{$ps}.v(xn)))
echo "swing: A from probe $&tmp_swing_gain_db dB, direct v(out)/v(in) $&adir"
set c_swing_gain_db = "$&tmp_swing_gain_db"
alter vswp dc=0
alter vswn dc=0
* ================= figures
let op_ok = $c_op_ok
let sat_margin = $c_sat_margin
let out_cm_err_mv = $c_out_cm_err_mv
let idd_ua = $c_idd_ua
let beta = $c_beta
let t_db = $c_t_db
let dc_gain_db = $c_dc_gain_db
let pm_deg = $c_pm_deg
let ugf_mhz = $c_ugf_mhz
let loop_ugf_mhz = $c_loop_ugf_mhz
let cm_t_db = $c_cm_t_db
let cm_pm_deg = $c_cm_pm_deg
let boost_pm_deg = $c_boost_pm_deg
let boost_speed_ratio = $c_boost_speed_ratio
let swing_gain_db = $c_swing_gain_db
if op_ok = 0
  echo "operating point check failed: outputs off vcm by more than 20 mV or a device out of saturation"
  let dc_gain_db = 0
  let pm_deg = 0
  let swing_gain_db = 0
end
print op_ok sat_margin out_cm_err_mv idd_ua
print beta t_db dc_gain_db pm_deg ugf_mhz loop_ugf_mhz cm_t_db cm_pm_deg boost_pm_deg boost_speed_ratio swing_gain_db
* processor time of this run, for scripts/bench_times.py
shell python3 $ROOT/benches/post/cpu_time.py
.endc
.end
