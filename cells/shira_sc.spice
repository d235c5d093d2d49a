* shira_sc: flip-around MDAC switched-capacitor network, both sides
.subckt shira_sc bsp bsn bfp bfn xp xn outp outn vcmi vcm vrefp vrefn q1 q1b q1e q1eb q2 q2b
+ dpos dposb dmid dmidb dneg dnegb vdd vss
* The boost circuits follow shira_bootsw's protection scheme with k ~ 0.85, below its 0.9, as a
* closing switch's two ends may differ by 0.3 V. At fast their devices still see 30-55 mV over vdd
* for under 0.1 ns at the closing edge.

* UNIT CAPACITORS
* 0.5 pF each, separate instances, top plate on the OTA input
XCSP xp bsp cap_cmim w=18.2u l=18.2u
XCFP xp bfp cap_cmim w=18.2u l=18.2u
XCSN xn bsn cap_cmim w=18.2u l=18.2u
XCFN xn bfn cap_cmim w=18.2u l=18.2u

* TOP-PLATE SWITCHES
* top plates to vcmi while q1e
* NMOS as vcmi is low, 4u for a tracking tau under 1 ns with 1 pF at slow
XMTP  xp   q1e  vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2
XMTN  xn   q1e  vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2
* half-size dummy on xp, takes half the common-mode charge
XMTPD xp   q1eb xp   vss sg13_lv_nmos w=2u l=0.13u
* differential switch xp-xn
* It carries the caps' differential tracking current, so tracking no longer rests on the switches
* to vcmi. 16u for a held-sample SFDR of 73.5 dB at slow_hot (56 dB without it).
XMTX  xp   q1e  xn   vss sg13_lv_nmos w=16u l=0.13u ng=8
* half-size dummy on xn
XMTND xn   q1eb xn   vss sg13_lv_nmos w=2u l=0.13u

* OUTPUT RESET
* outputs to vcm while q1, keeps the OTA off its rails
* 4u/4u settles a 0.25 V step on 0.4 pF to 7.6 mV at slow
XMRSPN outp q1  vcm  vss sg13_lv_nmos w=4u l=0.13u ng=2
XMRSPP outp q1b vcm  vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMRSNN outn q1  vcm  vss sg13_lv_nmos w=4u l=0.13u ng=2
XMRSNP outn q1b vcm  vdd sg13_lv_pmos w=4u l=0.13u ng=2

* DAC REFERENCE SWITCHES
* vrefp through PMOS, vrefn through NMOS
* 6u/4u, ~200 ohm for 0.1 ns with 0.5 pF
XMDPP bsp dposb vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=3
XMDPN bsn dpos  vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMDNP bsp dneg  vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMDNN bsn dnegb vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=3

* VCM DAC SWITCHES
* both pass vcm, so one boost circuit drives both gates gv
* 8u for 186 ohm at slow_hot (6u gave 263 ohm)
XMVP  vcm  gv   bsp  vss sg13_lv_nmos w=8u l=0.13u ng=4
XMVN  vcm  gv   bsn  vss sg13_lv_nmos w=8u l=0.13u ng=4
* vcm boost circuit
* boot cap 0.25 pF for k ~ 0.84 on ~60 fF of gate load
* Make XMV7 twice XMV9. XMV7 must win at once at turn-off, or the shield XMV13 cuts off the gate's
* discharge and the switch stays on into p1.
XMV9  vcm  gv   bbv  vss sg13_lv_nmos w=0.5u l=0.13u
XMV7  bbv  dmidb vss vss sg13_lv_nmos w=1u l=0.13u
XMV3  vdd  gv   tbv  tbv sg13_lv_pmos w=1.5u l=0.13u
XMV4  gv   pv   tbv  tbv sg13_lv_pmos w=0.3u l=0.3u
XMV5  pv   dmid vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
XMV6a pv   dmid bbv  vss sg13_lv_nmos w=0.3u l=0.13u
XMV6b pv   gv   bbv  vss sg13_lv_nmos w=0.5u l=0.13u
XMV13 gv   vdd  xv   vss sg13_lv_nmos w=2u l=0.13u
XMV10 xv   dmidb bbv vss sg13_lv_nmos w=0.5u l=0.13u
XCBV  tbv  bbv  cap_cmim w=12.9u l=12.9u

* FEEDBACK SWITCHES
* bfp-outp and bfn-outn while q2, boosted NMOS with a PMOS for the top of the swing
* 8u + 6u for <= 175 ohm at slow, a pole near 1.8 GHz far above the loop's crossover
XMFP   outp gfp  bfp  vss sg13_lv_nmos w=8u l=0.13u ng=4
XMFPP  outp q2b  bfp  vdd sg13_lv_pmos w=6u l=0.13u ng=3
* feedback boost circuit p
* boot cap 0.2 pF for k ~ 0.86 on ~35 fF of gate load
* XMFP7 twice XMFP9 as in the vcm circuit. The other way round, a high output held the gate on
* through the next p1 and tied Cf's bottom plate to the output while it sampled.
XMFP9  outp gfp  bbfp vss sg13_lv_nmos w=0.5u l=0.13u
XMFP7  bbfp q2b  vss  vss sg13_lv_nmos w=1u l=0.13u
XMFP3  vdd  gfp  tbfp tbfp sg13_lv_pmos w=1.5u l=0.13u
XMFP4  gfp  pfp  tbfp tbfp sg13_lv_pmos w=0.3u l=0.3u
XMFP5  pfp  q2   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
XMFP6a pfp  q2   bbfp vss sg13_lv_nmos w=0.3u l=0.13u
XMFP6b pfp  gfp  bbfp vss sg13_lv_nmos w=0.5u l=0.13u
XMFP13 gfp  vdd  xfp  vss sg13_lv_nmos w=2u l=0.13u
XMFP10 xfp  q2b  bbfp vss sg13_lv_nmos w=0.5u l=0.13u
XCBFP  tbfp bbfp cap_cmim w=11.5u l=11.5u

* feedback switch n
XMFN   outn gfn  bfn  vss sg13_lv_nmos w=8u l=0.13u ng=4
XMFNP  outn q2b  bfn  vdd sg13_lv_pmos w=6u l=0.13u ng=3
* feedback boost circuit n, as p
XMFN9  outn gfn  bbfn vss sg13_lv_nmos w=0.5u l=0.13u
XMFN7  bbfn q2b  vss  vss sg13_lv_nmos w=1u l=0.13u
XMFN3  vdd  gfn  tbfn tbfn sg13_lv_pmos w=1.5u l=0.13u
XMFN4  gfn  pfn  tbfn tbfn sg13_lv_pmos w=0.3u l=0.3u
XMFN5  pfn  q2   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
XMFN6a pfn  q2   bbfn vss sg13_lv_nmos w=0.3u l=0.13u
XMFN6b pfn  gfn  bbfn vss sg13_lv_nmos w=0.5u l=0.13u
XMFN13 gfn  vdd  xfn  vss sg13_lv_nmos w=2u l=0.13u
XMFN10 xfn  q2b  bbfn vss sg13_lv_nmos w=0.5u l=0.13u
XCBFN  tbfn bbfn cap_cmim w=11.5u l=11.5u

.ends shira_sc
