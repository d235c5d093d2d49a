* shira_sc: flip-around MDAC switched-capacitor network, both sides (leaf cell: transistors and kit
* passives only, no other shira cell inside).
*  p1 (q1, q1e): Cs and Cf bottom plates track the input through four shira_bootsw outside this cell;
*                top plates xp/xn to vcmi while q1e (its fall is the sampling instant); outputs to vcm.
*  p2 (q2):      Cf bottom plate to the output (boosted switch), Cs bottom plate to vrefp, vcm or
*                vrefn by the decision (dpos/dmid/dneg come qualified by p2 from shira_dacctl).
* Boosted switches (feedback and vcm): NMOS with a bootstrapped gate, Vgs = k*vdd, k ~ 0.85 (boot cap
* ~5x its gate load), held below shira_bootsw's 0.9: when a switch closes, its two ends may differ by
* up to 0.3 V (sample against vcm); the switch conducts while its gate is still rising, so the ends
* meet before the gate is up (measured peak 1.16 V at fast with a 0.3 V start). Each boost circuit
* follows the shira_bootsw protection scheme (gate discharged into the boot cap's bottom plate, PMOS
* gate tied to that plate, vdd-gated shield device), so no device sees more than vdd in steady
* operation (~30-55 mV over vdd at fast for < 0.1 ns at the closing clock edge, by edge coupling).
.subckt shira_sc bsp bsn bfp bfn xp xn outp outn vcmi vcm vrefp vrefn q1 q1b q1e q1eb q2 q2b
+ dpos dposb dmid dmidb dneg dnegb vdd vss

* ---- unit capacitors: 0.5 pF each (18.2 um square at 1.5 fF/um2 plus 40 aF/um edge), separate
* ---- instances, top plate (PLUS) on the OTA input
XCSP xp bsp cap_cmim w=18.2u l=18.2u
XCFP xp bfp cap_cmim w=18.2u l=18.2u
XCSN xn bsn cap_cmim w=18.2u l=18.2u
XCFN xn bfn cap_cmim w=18.2u l=18.2u

* ---- top-plate switches to vcmi while q1e: NMOS (vcmi is low, 0.3-0.45 V: Vgs >= 0.63 V at slow).
* 4u: ~0.5-0.8 kohm at slow (estimate), tracking tau with 1 pF under 1 ns. Their charge (~2 fC) is common mode;
* half-size dummies on q1eb take up half of it.
XMTP  xp   q1e  vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2
XMTN  xn   q1e  vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2
XMTPD xp   q1eb xp   vss sg13_lv_nmos w=2u l=0.13u
* differential top-plate switch xp-xn while q1e: it carries the differential tracking current of the
* four caps, so the input's tracking time constant no longer rests on the 4u switches to vcmi
* (~0.6-0.8 ns with 1 pF at slow_hot, and signal-dependent: held-sample SFDR of a 9.375 MHz tone was
* 56 dB there). 16u: 73.5 dB at slow_hot. Its turn-off charge splits equally between xp and xn
* (common mode).
XMTX  xp   q1e  xn   vss sg13_lv_nmos w=16u l=0.13u ng=8
XMTND xn   q1eb xn   vss sg13_lv_nmos w=2u l=0.13u

* ---- output reset to vcm while q1: transmission gates, accuracy not critical (keeps the OTA off
* its rails in p1). 4u/4u: a 0.25 V output step on 0.4 pF settles to 7.6 mV of vcm in 24 ns at
* slow (work/sw/sc.sp), ~0.3 mV at typical.
XMRSPN outp q1  vcm  vss sg13_lv_nmos w=4u l=0.13u ng=2
XMRSPP outp q1b vcm  vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMRSNN outn q1  vcm  vss sg13_lv_nmos w=4u l=0.13u ng=2
XMRSNP outn q1b vcm  vdd sg13_lv_pmos w=4u l=0.13u ng=2

* ---- DAC reference switches: vrefp (0.79-0.91 V) through PMOS, vrefn (0.29-0.41 V) through NMOS.
* 6u PMOS / 4u NMOS: ~200 ohm at slow (estimate), 0.1 ns with 0.5 pF, small next to the loop's
* settling.
XMDPP bsp dposb vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=3
XMDPN bsn dpos  vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMDNP bsp dneg  vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2
XMDNN bsn dnegb vrefp vdd sg13_lv_pmos w=6u l=0.13u ng=3

* ---- vcm DAC switches (dmid): both pass the fixed level vcm, so one boost circuit (driven side vcm)
* ---- drives both gates gv. 8u each: 186 ohm at slow_hot, 182 at slow (6u gave 263 ohm).
XMVP  vcm  gv   bsp  vss sg13_lv_nmos w=8u l=0.13u ng=4
XMVN  vcm  gv   bsn  vss sg13_lv_nmos w=8u l=0.13u ng=4
* boost circuit: gate load ~ 60 fF (two 8u gates, XMV9, XMV3, XMV6b, drains, wiring);
* boot cap 0.25 pF (12.9 um square): k ~ 0.84 (measured at fast)
* XMV9 ties the boot cap's bottom to the driven side while on; XMV7 pulls it to vss at turn-off and
* must win against XMV9 (gate still boosted) at once: if bbv stays above ~0.45 V at slow, the shield
* XMV13 (gate vdd) cuts off the gate's discharge and the switch stays on into p1. 0.5u / 1u (as in
* shira_bootsw); 1u / 0.5u held the gate at 1.35 V at slow with vcm on it (switch bench, fb_gate_off_v).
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

* ---- feedback switches bfp-outp, bfn-outn while q2: boosted NMOS (boost circuit follows the
* ---- output, the driven side) in parallel with a PMOS for the top of the swing. Inside the loop:
* ---- 8u + 6u: <= 175 ohm at slow and slow_hot (6u + 6u: 250 ohm); with 0.5 pF its pole is ~1.8 GHz,
* ---- far above the loop's crossover.
XMFP   outp gfp  bfp  vss sg13_lv_nmos w=8u l=0.13u ng=4
XMFPP  outp q2b  bfp  vdd sg13_lv_pmos w=6u l=0.13u ng=3
* boost circuit p: gate load ~ 35 fF; boot cap 0.2 pF (11.5 um square): k ~ 0.86 (measured at fast)
* XMFP9 / XMFP7 0.5u / 1u, so the pull-down wins at turn-off as in the vcm circuit above: with 1u / 0.5u
* an output above ~0.63 V at slow (residue > ~0.19 V) kept the gate at 1.4-1.57 V through the next p1,
* tying Cf's bottom plate to the output while it sampled (held-sample SFDR 55.8 dB at slow).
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

XMFN   outn gfn  bfn  vss sg13_lv_nmos w=8u l=0.13u ng=4
XMFNP  outn q2b  bfn  vdd sg13_lv_pmos w=6u l=0.13u ng=3
* boost circuit n: as p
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

* ---- estimated wiring and bottom-plate capacitance (until a layout exists)
* top plates: MIM top-plate routing to the OTA input and the two switches, ~8 fF each
XCPXP xp  vss cparasitic c=8f
XCPXN xn  vss cparasitic c=8f
* bottom plates: MIM bottom plate (331 um2) to substrate ~7 fF plus routes to the bootstrapped
* switch and 2-3 DAC/feedback switches ~10 fF: 17 fF each
XCPSP bsp vss cparasitic c=17f
XCPSN bsn vss cparasitic c=17f
XCPFP bfp vss cparasitic c=17f
XCPFN bfn vss cparasitic c=17f
* outputs: route from the OTA to the feedback and reset switches ~10 fF
XCPOP outp vss cparasitic c=10f
XCPON outn vss cparasitic c=10f
* boost nodes: tb ~4 fF, bb ~10 fF (MIM bottom plate), gate route ~4 fF
XCPTV  tbv  vss cparasitic c=4f
XCPBV  bbv  vss cparasitic c=10f
XCPGV  gv   vss cparasitic c=5f
XCPTFP tbfp vss cparasitic c=4f
XCPBFP bbfp vss cparasitic c=8f
XCPGFP gfp  vss cparasitic c=4f
XCPTFN tbfn vss cparasitic c=4f
XCPBFN bbfn vss cparasitic c=8f
XCPGFN gfn  vss cparasitic c=4f
.ends shira_sc
