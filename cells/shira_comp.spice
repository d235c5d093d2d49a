* shira_comp: switched-capacitor threshold comparator
.subckt shira_comp vinp vinn rp rn vcm clkc q1 q1b q2 q2b d vdd vss
* q1 and q1b are unused inside, as the p1 switches run on clkc

* CAPACITORS
* input caps Cin, 59.5 fF
* the largest Cin/Ctot (~0.5), which divides the latch offset the most
XCip gp bip cap_cmim w=6.3u l=6.3u
XCin gn bin cap_cmim w=6.3u l=6.3u
* reference caps Cr
* same shape as Cin, so Cr is exactly Cin/4 and the threshold (rp - rn)/4
XCrp gp brp cap_cmim w=3.15u l=3.15u
XCrn gn brn cap_cmim w=3.15u l=3.15u
* common-mode caps Ccm, 26.5 fF on q2
* q2 falls just after q2b has released the top plates, so Ccm pulls both down by ~0.22 vdd. This
* offsets the latch reset's kick and sets the latch input near 0.8 vdd at the decision.
XCcp gp q2 cap_cmim w=4.2u l=4.2u
XCcn gn q2 cap_cmim w=4.2u l=4.2u

* SWITCHES
* top plates to vdd in p2
* PMOS passes vdd, 2u resets ~120 fF well within p2 at slow
XMtp gp q2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMtn gn q2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* Open the p1 switches at clkc's rise, before the latch fires on clkd. With them still on, the
* latch's kick returned through unequal switch resistances and moved the threshold by 9 to 18%.
* Cin bottoms to the input in p1
* 6u/6u for tau ~0.7 ns, a small tracking delay on a fast input
XMinp1 bip ckb vinp vss sg13_lv_nmos w=6u l=0.13u ng=2
XMipp1 bip clkc vinp vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMinn1 bin ckb vinn vss sg13_lv_nmos w=6u l=0.13u ng=2
XMipn1 bin clkc vinn vdd sg13_lv_pmos w=6u l=0.13u ng=2
* Cin bottoms to vcm in p2
* 3u/3u, 16 tau in p2 for a DC level
XMinp2 bip q2 vcm vss sg13_lv_nmos w=3u l=0.13u ng=2
XMipp2 bip q2b vcm vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMinn2 bin q2 vcm vss sg13_lv_nmos w=3u l=0.13u ng=2
XMipn2 bin q2b vcm vdd sg13_lv_pmos w=3u l=0.13u ng=2
* Cr bottoms to the crossed references in p1, to vcm in p2
* 1.5u/1.5u for tau < 1 ns on ~12 fF at slow
XMrnp1 brp ckb rn vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrpp1 brp clkc rn vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMrnn1 brn ckb rp vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrpn1 brn clkc rp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMrnp2 brp q2 vcm vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrpp2 brp q2b vcm vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XMrnn2 brn q2 vcm vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XMrpn2 brn q2b vcm vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* LOCAL CLOCK
* ckb = !clkc for the NMOS switch gates, clkd = clkc delayed for the latch
* ckb 2u/4u for ~20 fF in ~50 ps, clkd 1.5u/3u for ~12 fF
XMk1p ckb clkc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMk1n ckb clkc vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMk2p clkd ckb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMk2n clkd ckb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* DYNAMIC LATCH
* tail, off while clkd is low
* 4u for a ~0.6 ns decision at slow
XMt tl clkd vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* input pair
* 5u/0.3u for low Vth mismatch, its ~15 fF gate keeps Cin/Ctot ~0.5
XM1 na gp tl vss sg13_lv_nmos w=5u l=0.3u ng=2
XM2 nb gn tl vss sg13_lv_nmos w=5u l=0.3u ng=2
* cross-coupled NMOS
* 3u/0.2u for regeneration at slow, its offset divided by the pair's gain
XM3 xa xb na vss sg13_lv_nmos w=3u l=0.2u ng=2
XM4 xb xa nb vss sg13_lv_nmos w=3u l=0.2u ng=2
* cross-coupled PMOS
* 2u/0.2u, L=0.2 for less Vth mismatch
XM5 xa xb vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
XM6 xb xa vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
* reset to vdd while clkd is low
XMr1 xa clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMr2 xb clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMr3 na clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMr4 nb clkd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
* equalizers xa-xb and na-nb
* Both sides rise together in reset, so the last decision kicks gp and gn alike (less hysteresis).
XMe1 xa clkd xb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMe2 na clkd nb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* OUTPUT LATCH
* output inverters, one each on xa and xb
* Give xa and xb equal loads in every state of the SR latch. A NAND latch on them gave an offset
* that followed the last decision.
XMia ya xa vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XMna ya xa vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XMib yb xb vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
XMnb yb xb vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
* SR latch drivers and keepers
* drivers 2u/1u set d in < 0.1 ns, keepers 0.3u/0.5u give way at once at slow
XMsa1 d xa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsa2 d yb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsb1 db xb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMsb2 db ya vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMka1 d db vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMka2 d db vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMkb1 db d vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMkb2 db d vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends shira_comp
