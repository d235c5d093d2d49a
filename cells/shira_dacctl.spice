* shira_dacctl: DAC switch control with break before make
.subckt shira_dacctl chi clo q2 q2b dpos dposb dmid dmidb dneg dnegb dhi dlo vdd vss
* q2b is unused inside, as q2 alone qualifies the requests

* INPUT INVERTERS
* also the first stage of the dhi and dlo buffers, 0.8u/1.6u for ~4 fF on the SR latch
XMcip chib chi vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMcin chib chi vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMclp clob clo vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XMcln clob clo vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
* dhi and dlo output inverters
* 1.5u/3u drive ~20 fF in < 100 ps at slow
XMhp dhi chib vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMhn dhi chib vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMlp dlo clob vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMln dlo clob vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* REQUESTS
* active-low NAND gates, NMOS 1.5u in series, PMOS 1u
* rpos = !(q2 & chi)
XMap1 rpos q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMap2 rpos chi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMan1 rpos q2 sap vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMan2 sap chi vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* rmid = !(q2 & clo & chib), NMOS 2u for three in series
XMbp1 rmid q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbp2 rmid clo vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbp3 rmid chib vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMbn1 rmid q2 sbm1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMbn2 sbm1 clo sbm2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMbn3 sbm2 chib vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* rneg = !(q2 & clob)
XMcp1 rneg q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMcp2 rneg clob vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMcn1 rneg q2 scn vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMcn2 scn clob vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* BREAK BEFORE MAKE
* Each output is a NOR3 of its request and the other two outputs, so it turns on only after both
* others are fully low. This holds for a late chi or clo edge while q2 is high.
* three series PMOS 4u, as fast as a 1.3u PMOS alone
* npos = !(rpos | dmid | dneg)
XMdp1 snp1 dmid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMdp2 snp2 dneg snp1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMdp3 npos rpos snp2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMdn1 npos rpos vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMdn2 npos dmid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMdn3 npos dneg vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* nmid = !(rmid | dpos | dneg)
XMep1 snm1 dpos vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMep2 snm2 dneg snm1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMep3 nmid rmid snm2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMen1 nmid rmid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMen2 nmid dpos vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMen3 nmid dneg vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* nneg = !(rneg | dpos | dmid)
XMfp1 snn1 dpos vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMfp2 snn2 dmid snn1 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMfp3 nneg rneg snn2 vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMfn1 nneg rneg vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMfn2 nneg dpos vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMfn3 nneg dmid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* OUTPUT DRIVERS
* The complement for the PMOS-side gates comes first. The true output falls last, and the other
* channels wait for it.
* xb 2.5u/5u and x 3u/6u for ~150 ps edges on 40-80 fF at slow
XMgp1 dposb npos vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XMgn1 dposb npos vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XMgp2 dpos dposb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMgn2 dpos dposb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMhp1 dmidb nmid vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XMhn1 dmidb nmid vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XMhp2 dmid dmidb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMhn2 dmid dmidb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMip1 dnegb nneg vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XMin1 dnegb nneg vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XMip2 dneg dnegb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMin2 dneg dnegb vss vss sg13_lv_nmos w=3u l=0.13u ng=2
.ends shira_dacctl
