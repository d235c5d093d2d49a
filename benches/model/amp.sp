* SHIRA model deck: eps, tau, sr and the amplify-phase noise of the MDAC network in p2
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vcmv={vdd/2}
Vdd vdd 0 {vdd}
Vss vss 0 0
Ib 0 ibias dc 20u

* REFERENCES
Vcm vcm0 0 {vcmv}
Rcm vcm0 vcm 50
Ccm vcm 0 20p
Vrp vrp0 0 {vcmv+0.25}
Rrp vrp0 vrefp_b 50
Crp vrefp_b 0 20p
Vrn vrn0 0 {vcmv-0.25}
Rrn vrn0 vrefn_b 50
Crn vrefn_b 0 20p

* PHASES HELD IN P2, DAC GATES STEPPED
* D from 0 to +1 at 1 ns, the largest residue step
* dpos rises 0.2 ns after dmid falls, 100 ps edges through 50 ohm
Vhi hi 0 {vdd}
Vlo lo 0 0
Vdp dps 0 pwl(0 0 1.2n 0 1.3n {vdd})
Vdpb dpbs 0 pwl(0 {vdd} 1.2n {vdd} 1.3n 0)
Vdm dms 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vdmb dmbs 0 pwl(0 0 1n 0 1.1n {vdd})
Rdp dps dpos 50
Rdpb dpbs dposb 50
Rdm dms dmid 50
Rdmb dmbs dmidb 50

* THE BLOCKS
XBIAS ibias vbcm vbp vbpb vbn vrefp vrefn vcmi vdd vss shira_bias
XOTA xp xn op on cmfb vbcm vbp vbpb vbn ibias vrefp vrefn vdd vss shira_ota
XCMFB outp outn cmfb vcm vbcm lo hi hi lo vdd vss shira_cmfb
XSC bsp bsn bfp bfn xp xn outp outn vcmi vcm vrefp_b vrefn_b lo hi lo hi hi lo
+ dpos dposb dmid dmidb lo hi vdd vss shira_sc

* LOOP PROBES
* OTA side op/on, network side outp/outn
Vpp op outp dc 0 ac 0
Vpn on outn dc 0 ac 0
Ipp 0 op dc 0 ac 0
Ipn 0 on dc 0 ac 0

* LOAD PER SIDE
* the next stage's caps through its switches, as in the loop deck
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

* BENCH-ONLY DC PATHS
* OTA inputs and CMFB node as in the loop deck, boot caps at 0.8 vdd
* Each path is a 1e12 H inductor made of two 1 mS transconductors and a 1e6 F capacitor. An L
* element in series with an ideal source stamps L/h (about 1e20 at the first time point) beside
* that source's unit entries, and the linear solve then lost the step's first point at one corner or
* another. Here the large term is the capacitor's own diagonal.
.subckt dc_path a b
Gin 0 y a b 1m
Cy y 0 1e6
Gout a b y 0 1m
.ends dc_path
Exp xfp vcmi outp vcm 1
Exn xfn vcmi outn vcm 1
XLxp xfp xp dc_path
XLxn xfn xn dc_path
Ec1 cm1 vbcm outp vcm 0.5
Ec2 cm2 cm1 outn vcm 0.5
XLcf cm2 cmfb dc_path
Ebfp tbfp0 0 xsc.bbfp 0 1
Vbfp tbfpx tbfp0 {0.8*vdd}
XLbfp tbfpx xsc.tbfp dc_path
Ebfn tbfn0 0 xsc.bbfn 0 1
Vbfn tbfnx tbfn0 {0.8*vdd}
XLbfn tbfnx xsc.tbfn dc_path
Ebv tbv0 0 xsc.bbv 0 1
Vbv tbvx tbv0 {0.8*vdd}
XLbv tbvx xsc.tbv dc_path

.options method=gear reltol=1e-4
.csparam vdd={vdd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_err_mv = 1000*max(abs(v(outp) - vdd/2), abs(v(outn) - vdd/2))
set c_out_err = "$&out_err_mv"

* loop gain, voltage run then current run
* T at 1 kHz gives eps = 1 / (1 + T)
alter vpp acmag=1
alter vpn acmag=-1
ac dec 5 1k 10g
let tv = -(v(op)-v(on))/(v(outp)-v(outn))
let bv = real((v(xp)-v(xn))/(v(outp)-v(outn)))
set pv = $curplot
alter vpp acmag=0
alter vpn acmag=0
alter ipp acmag=1
alter ipn acmag=-1
ac dec 5 1k 10g
alter ipp acmag=0
alter ipn acmag=0
let ti = 2/(i(vpp)-i(vpn)) - 1
let tv = {$pv}.tv
let tm = mag((tv*ti - 1)/(tv + ti + 2))
let t_lf = tm[0]
let beta = {$pv}.bv[0]
meas ac loop_fc when tm=1 fall=1
echo "LOOP t $&t_lf beta $&beta loop_fc_hz $&loop_fc out_err_mv $c_out_err"

* amplify-phase noise at the residue, to 20 GHz or 20x the loop's crossover
* an estimate, as ngspice has no periodic noise analysis
noise v(outp,outn) vpp dec 5 1k 20g
let a20 = onoise_total
echo "NOISE amp_v $&a20 f_top_hz 2e10"
setplot previous
wrdata amp_noise.txt onoise_spectrum

* residue step
save outp outn
tran 5p 25n 0 20p
let vres = v(outp) - v(outn)
let ocm = (v(outp) + v(outn))/2 - vdd/2
meas tran vres0 find vres at=0.9n
meas tran vres_end find vres at=25n
meas tran ocm_end find ocm at=25n
echo "STEPINFO t_step_ns 1.25 vres0 $&vres0 vres_end $&vres_end ocm_end $&ocm_end"
wrdata step.txt vres
.endc
.end
