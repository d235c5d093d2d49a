* SHIRA model deck: the sampling part of noise_v, the network's noise while it tracks
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vcmv = {vdd/2}
.csparam vdd = {vdd}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib 0 ibias dc 20u

* REFERENCES AND INPUT
Vcm vcm0 0 {vcmv}
Rcm vcm0 vcm 50
Ccm vcm 0 20p
Vrp vrp0 0 {vcmv+0.25}
Rrp vrp0 vrefp 50
Crp vrefp 0 20p
Vrn vrn0 0 {vcmv-0.25}
Rrn vrn0 vrefn 50
Crn vrefn 0 20p
Vin vin0 0 dc {vcmv} ac 1
Rsp vin0 vinp 50
Rsn vin0 vinn 50

* PHASE LINES HELD IN P1
* q1 and q1e high, q2 and the DAC gates low
Vhi hi 0 {vdd}
Vlo lo 0 0

* THE BLOCKS
* the OTA's input pair loads the top plates
Xswsp vinp bsp hi lo vdd vss shira_bootsw
Xswfp vinp bfp hi lo vdd vss shira_bootsw
Xswsn vinn bsn hi lo vdd vss shira_bootsw
Xswfn vinn bfn hi lo vdd vss shira_bootsw
XSC bsp bsn bfp bfn xp xn outp outn vcmi vcm vrefp vrefn hi lo hi lo lo hi
+ lo hi lo hi lo hi vdd vss shira_sc
XBIAS ibias vbcm vbp vbpb vbn vbrp vbrn vcmi vdd vss shira_bias
XOTA xp xn outp outn cmfb vbcm vbp vbpb vbn ibias vbrp vbrn vdd vss shira_ota
XCMFB outp outn cmfb vcm vbcm hi lo lo hi vdd vss shira_cmfb

* BENCH-ONLY DC PATHS
* boot caps at their charge-shared 0.88 vdd and the CMFB node at its steady state, through 1e12 H
.param kb = 0.88
Etsp tsp0 0 xswsp.bb 0 1
Vtsp tspx tsp0 {kb*vdd}
Ltsp tspx xswsp.tb 1e12
Etfp tfp0 0 xswfp.bb 0 1
Vtfp tfpx tfp0 {kb*vdd}
Ltfp tfpx xswfp.tb 1e12
Etsn tsn0 0 xswsn.bb 0 1
Vtsn tsnx tsn0 {kb*vdd}
Ltsn tsnx xswsn.tb 1e12
Etfn tfn0 0 xswfn.bb 0 1
Vtfn tfnx tfn0 {kb*vdd}
Ltfn tfnx xswfn.tb 1e12
Ec1 cm1 vbcm outp vcm 0.5
Ec2 cm2 cm1 outn vcm 0.5
Lcf cm2 cmfb 1e12

* RESIDUE-REFERRED HELD CHARGE
* With Cs = Cf each side moves the residue by the sum of its two cap voltages.
Bres nres 0 v = v(bsp) + v(bfp) - 2*v(xp) - v(bsn) - v(bfn) + 2*v(xn)

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let vgs_sw = v(xswsp.g) - v(vinp)
echo "NOISEOP vgs_sw $&vgs_sw xp $&v(xp) outp $&v(outp)"
* tracking-state noise to 200 GHz, far above the 2 GHz switch poles
* an estimate, as ngspice has no periodic noise analysis
noise v(nres) vin dec 10 1k 200g
let s200 = onoise_total
echo "NOISE sample_v $&s200 f_top_hz 2e11"
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata sample_noise.txt onoise_spectrum
.endc
.end
