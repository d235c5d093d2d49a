* known-answer circuit for the loop measurement (benches/loop_measure.ngs)
* A two-pole fully differential amplifier with a capacitive feedback network, and a one-pole
* common-mode loop on the same outputs, in ideal elements: its loop gains have closed forms
* (tests/test_loop_measure.py), against which the measured figures are compared.
.param gm1=1m r1=100k c1=100p gm2=10m r2=10k c2=178f cf=30f cs=70f
.param gc1=1m rc=100k cc=100p gc2=1m
* input stage, first pole (op falls when xp rises)
G1p 0 ip xp xn {gm1/2}
G1n 0 in xn xp {gm1/2}
R1p ip 0 {r1}
R1n in 0 {r1}
C1p ip 0 {c1}
C1n in 0 {c1}
* output stage, second pole with the network's load
G2p op 0 ip 0 {gm2}
G2n on 0 in 0 {gm2}
R2p op 0 {r2}
R2n on 0 {r2}
C2p op 0 {c2}
C2n on 0 {c2}
* common-mode loop: output CM sensed, one pole, fed back to both outputs
Gc1p 0 cmx outp 0 {gc1/2}
Gc1n 0 cmx outn 0 {gc1/2}
Rc cmx 0 {rc}
Cc cmx 0 {cc}
Gc2p op 0 cmx 0 {gc2}
Gc2n on 0 cmx 0 {gc2}
* probes between the amplifier side and the network side
Vpp op outp dc 0 ac 0
Vpn on outn dc 0 ac 0
Ipp 0 op dc 0 ac 0
Ipn 0 on dc 0 ac 0
* feedback network: beta = cf/(cf+cs); DC paths through 1e12 H
Cfp outp xp {cf}
Cfn outn xn {cf}
Csp xp 0 {cs}
Csn xn 0 {cs}
Lp xp 0 1e12
Ln xn 0 1e12
.control
set num_threads=1
op
source $ROOT/benches/loop_measure.ngs
let beta = $c_beta
let t_db = $c_t_db
let dc_gain_db = $c_dc_gain_db
let pm_deg = $c_pm_deg
let loop_ugf_mhz = $c_loop_ugf_mhz
let ugf_mhz = $c_ugf_mhz
let cm_pm_deg = $c_cm_pm_deg
let cm_t_db = $c_cm_t_db
print beta t_db dc_gain_db pm_deg loop_ugf_mhz ugf_mhz cm_pm_deg cm_t_db
.endc
.end
