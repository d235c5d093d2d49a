* SHIRA model parameter noise_v, sampling part: .noise of the sampling network while it tracks
* The four bootstrapped switches, shira_sc, the OTA (its input pair loads the top plates), its CMFB and
* bias held in p1 (q1, q1e high), the input at vcm through the bench's 50 ohm. The output is the charge
* the top plates hold at p1e's fall, referred to the residue: with Cs = Cf the residue moves by
* (Vcs + Vcf) on each side, Vcs and Vcf the voltages across the capacitors, so
* nres = (Vcsp + Vcfp) - (Vcsn + Vcfn). ngspice has no periodic noise analysis, so this is an estimate:
* the tracking-state noise integrated from 1 kHz to 200 GHz (the switch poles are near 2 GHz).
* Prints `NOISE sample_v V` (rms at the residue, ngspice's integral) and writes the density to
* sample_noise.txt (Hz, V/sqrt(Hz)) for benches/model.py.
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
* q1 = q1e = vdd, q2 = 0; DAC gates off (dpos, dmid, dneg low)
Vhi hi 0 {vdd}
Vlo lo 0 0

* THE BLOCKS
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
* each switch's boot cap held at 0.88 vdd (its charge-shared level) and the CMFB node at its
* cycle-steady state, through 1e12 H as in the loop deck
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
Bres nres 0 v = v(bsp) + v(bfp) - 2*v(xp) - v(bsn) - v(bfn) + 2*v(xn)

.options method=gear reltol=1e-4
.control
set num_threads=1
op
let vgs_sw = v(xswsp.g) - v(vinp)
echo "NOISEOP vgs_sw $&vgs_sw xp $&v(xp) outp $&v(outp)"
noise v(nres) vin dec 10 1k 200g
let s200 = onoise_total
echo "NOISE sample_v $&s200 f_top_hz 2e11"
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata sample_noise.txt onoise_spectrum
.endc
.end
