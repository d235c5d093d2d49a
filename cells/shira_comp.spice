* shira_comp: switched-capacitor threshold comparator of the SHIRA 1.5-bit stage.
* Ports: vinp vinn rp rn vcm clkc q1 q1b q2 q2b d vdd vss
*   d = 1 when vinp - vinn > (rp - rn)/4, decided at the rise of clkc, held by an SR latch
*   until the next rise. Comp+ gets (rp, rn) = (vrefp, vrefn), comp- gets (vrefn, vrefp).
*
* Threshold network (per side: Cin, Cr = Cin/4 and Ccm on the latch input node gp / gn):
*   p2 (q2): top plates gp, gn reset to vdd (PMOS), bottoms of Cin and Cr at vcm, Ccm bottom at q2 (= vdd).
*   p1 (clkc low): Cin bottoms to vinp / vinn, Cr bottoms crossed to rn (p side) / rp (n side), Ccm
*            bottom at q2 (= 0): gp - gn = [Cin (vinp - vinn) - Cr (rp - rn)] / Ctot, zero at (rp - rn)/4.
*   Ccm and the latch reset's kick set the latch input common mode at ~0.8-0.85 vdd at the decision: the
*   NMOS pair well on at 1.08 V, -40 C (fast decision) and no gate above vdd for in-range inputs.
*   The network taps vinp / vinn through its own switches, not the MDAC caps. q1, q1b are not used
*   inside (the p1 switches run on clkc, see below); they stay in the port list of the stage.
* Latch: NMOS-input dynamic latch (StrongARM): internal nodes reset to vdd while clkc is low, regenerates
*   through cross-coupled inverters when clkc rises (clkc comes from q1e inverted, so it fires after the
*   MDAC top plates are open; inside, the latch runs on clkd, two local inverters later, after the p1
*   switches have opened). Outputs xa / xb (high in reset, one falls) set an SR latch that holds d.
*   No static current: every path to vss goes through the clocked tail or switches off.
.subckt shira_comp vinp vinn rp rn vcm clkc q1 q1b q2 q2b d vdd vss

* ---------------- capacitors (cap_cmim, top plate PLUS on the latch input node) ----------------
* Cin 6.3u x 6.3u = 39.7 um2 = 59.5 fF (the 60 fF per side budget): the largest signal share
* Cin/Ctot (~0.5 with Cr, Ccm, the latch gate and wiring), so the latch offset is divided by the most;
* kT/C 0.26 mV.
XCip gp bip cap_cmim w=6.3u l=6.3u
XCin gn bin cap_cmim w=6.3u l=6.3u
* Cr 3.15u x 3.15u = 9.92 um2 = exactly Cin/4 by area (same shape): threshold (rp - rn)/4.
XCrp gp brp cap_cmim w=3.15u l=3.15u
XCrn gn brn cap_cmim w=3.15u l=3.15u
* Ccm 4.2u x 4.2u = 17.64 um2 = 26.5 fF (~0.22 Ctot), bottom on q2: it falls at the end of p2, just
* after the top plates are let go (q2b, one stage earlier, has turned the reset off), and rises at the
* next p2 start while the reset is on again. It pulls both top plates down by ~0.22 vdd, against the
* latch reset's common-mode kick at the start of p1 (the input pair's channel charge).
XCcp gp q2 cap_cmim w=4.2u l=4.2u
XCcn gn q2 cap_cmim w=4.2u l=4.2u
* estimated wiring on the latch inputs and MIM bottom-plate parasitics (~5% of each cap plus wire)
XPgp gp vss cparasitic c=2f
XPgn gn vss cparasitic c=2f
XPbip bip vss cparasitic c=4f
XPbin bin vss cparasitic c=4f
XPbrp brp vss cparasitic c=1f
XPbrn brn vss cparasitic c=1f

* ---------------- switches ----------------
* top plates to vdd in p2: PMOS passes vdd fully; 2u/0.13u resets ~120 fF in << 24 ns at slow.
XMtp gp q2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMtn gn q2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* The p1 switches (input and reference ends) are on while clkc is low (p1e) and open at clkc's rise,
* before the latch fires (its tail and reset run on clkd, two local inverters later): the decision is
* taken on floating bottom plates, so the latch's kick splits alike on both sides and none reaches the
* input. (With the switches still on, the kick's recovery through unequal switch resistances, vinp vs vinn,
* rn vs rp, turned it differential: a threshold 9% high at typical and 18% at slow.)
* Cin bottom to the input in p1: TG 6u/6u, ~22 kOhm worst at mid-supply at slow, bottom node ~30 fF:
* tau ~0.7 ns, 30+ tau in p1; the small tau keeps the tracking delay (error on a fast input) small.
XMinp1 bip ckb vinp vss sg13_lv_nmos w=6u l=0.13u ng=2
XMipp1 bip clkc vinp vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMinn1 bin ckb vinn vss sg13_lv_nmos w=6u l=0.13u ng=2
XMipn1 bin clkc vinn vdd sg13_lv_pmos w=6u l=0.13u ng=2
* Cin bottom to vcm in p2: TG 3u/3u, ~44 kOhm at slow, tau ~1.5 ns, 16 tau in p2 (DC level only).
XMinp2 bip q2 vcm vss sg13_lv_nmos w=3u l=0.13u ng=2
XMipp2 bip q2b vcm vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMinn2 bin q2 vcm vss sg13_lv_nmos w=3u l=0.13u ng=2
XMipn2 bin q2b vcm vdd sg13_lv_pmos w=3u l=0.13u ng=2
* Cr bottoms: crossed reference ends in p1 (one TG device is strong at 0.29 / 0.79 V), vcm in p2;
* 1.5u/1.5u TG on ~12 fF: tau < 1 ns at slow even at mid-supply.
XMrnp1 brp ckb rn vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrpp1 brp clkc rn vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMrnn1 brn ckb rp vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrpn1 brn clkc rp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMrnp2 brp q2 vcm vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrpp2 brp q2b vcm vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMrnn2 brn q2 vcm vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrpn2 brn q2b vcm vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* ---------------- local clock: ckb = !clkc (the p1 switches' NMOS gates), clkd = clkc delayed (latch) ----------------
* ckb 2u/4u drives ~20 fF of NMOS switch gates in ~50 ps; clkd 1.5u/3u drives the tail and resets (~12 fF).
XMk1p ckb clkc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMk1n ckb clkc vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMk2p clkd ckb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMk2n clkd ckb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* ---------------- dynamic latch ----------------
* tail: 4u/0.13u (ng=2), strong enough for a ~0.6 ns decision at slow, off while clkd is low (no static current).
XMt tl clkd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* input pair: 5u/0.3u (1.5 um2 each) for low Vth mismatch; its gate (~15 fF) still leaves Cin/Ctot ~0.5.
XM1 na gp tl vss sg13_lv_nmos w=5u l=0.3u ng=2
XM2 nb gn tl vss sg13_lv_nmos w=5u l=0.3u ng=2
* cross-coupled NMOS: 3u/0.2u, regeneration gm (speed at slow) with modest offset contribution (divided by
* the pair's gain).
XM3 xa xb na vss sg13_lv_nmos w=3u l=0.2u ng=2
XM4 xb xa nb vss sg13_lv_nmos w=3u l=0.2u ng=2
* cross-coupled PMOS: 2u/0.2u (L 0.2u: less Vth mismatch), pull the losing side back to vdd, hold the decision through p2.
XM5 xa xb vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
XM6 xb xa vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
* reset to vdd while clkd is low: outputs and inner nodes (defined start every cycle, no memory).
XMr1 xa clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMr2 xb clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMr3 na clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMr4 nb clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* equalizers xa-xb and na-nb while clkd is low: both sides rise together in reset, so the previous
* decision kicks gp and gn alike (less memory of the last decision: hysteresis).
XMe1 xa clkd xb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMe2 na clkd nb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* ---------------- output inverters and SR latch ----------------
* xa, xb each drive one identical inverter (0.7u/1.4u) and one SR driver gate: the latch sees the same
* load on both sides in every state of the SR latch (a NAND latch straight on xa, xb loaded them by
* state: a systematic offset that followed the last decision).
XMia ya xa vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XMna ya xa vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XMib yb xb vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XMnb yb xb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* Output latch, one stage from the latch: xa low (gp won: vin above the threshold) turns on the PMOS that
* pulls d up, and ya high the NMOS that pulls db down; xb / yb the other way. With xa = xb = vdd (reset)
* all four are off and a weak cross-coupled inverter pair holds d, db (SR latch, held until the next
* decision). Drivers 2u PMOS / 1u NMOS: d into ~10 fF of the DAC control and dhi buffer in < 0.1 ns;
* keepers 0.3u/0.5u so the drivers win at once at slow.
XMsa1 d xa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsa2 d yb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsb1 db xb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsb2 db ya vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMka1 d db vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMka2 d db vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMkb1 db d vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMkb2 db d vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends shira_comp
