* shira_phbuf: phase buffers of the SHIRA stage.
* Ports: p1 p1e p2 q1 q1b q1e q1eb q2 q2b clkc vdd vss
*   q1, q1e, q2 = buffered p1, p1e, p2 (two inverters); q1b, q1eb, q2b = their complements (one
*   inverter driven from the bench phase itself, which arrives through 50 ohm: a few fF of gate is
*   nothing to it). clkc = comparator clock = an inverter on the q1e net itself, so it rises only after
*   the top-plate switches' gate drive (q1e) has fallen; the skew is one inverter delay (positive).
* Loads (estimates): q1/q1b ~100 fF (four bootstrapped switches' clocks plus comparator switches),
*   q2/q2b ~100 fF (q2 also the comparators' switches, ~30 fF), q1e/q1eb ~50 fF (two top-plate switches and the CMFB), clkc two comparators ~60 fF.
* Output inverters sized for 10-90% edges <= 150 ps at slow (ss, -40 C, 1.08 V): PMOS twice the NMOS.
.subckt shira_phbuf p1 p1e p2 q1 q1b q1e q1eb q2 q2b clkc vdd vss

* ---- p1: q1b = one inverter on p1; q1 = small inverter then output inverter ----
* output inverters 8u/16u (ng=4): ~0.45 kOhm effective at slow into ~130 fF (with the comparators' switches).
XM1bp q1b p1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XM1bn q1b p1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* pre-driver 2u/4u: drives the 24 um of output gate (~35 fF) in ~40 ps, so q1 lags q1b one small stage.
XM1ip n1 p1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM1in n1 p1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XM1p q1 n1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XM1n q1 n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* ---- p1e: q1eb one inverter, q1e two; half the load of q1, and q1e also drives the clkc inverter ----
XM1ebp q1eb p1e vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XM1ebn q1eb p1e vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1eip n1e p1e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM1ein n1e p1e vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM1ep q1e n1e vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XM1en q1e n1e vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* ---- clkc = inverter on q1e: ~60 fF (each comparator: its p1 switches' PMOS gates and a local
* inverter); 5u/10u for < 150 ps at slow ----
XMckp clkc q1e vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
XMckn clkc q1e vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* ---- p2: as p1; q2 carries also the comparators' switch gates: ~140 fF, output inverter 10u/20u ----
XM2bp q2b p2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XM2bn q2b p2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2ip n2 p2 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XM2in n2 p2 vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XM2p q2 n2 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
XM2n q2 n2 vss vss sg13_lv_nmos w=10u l=0.13u ng=4

* estimated wiring of the internal nodes
XPn1 n1 vss cparasitic c=1f
XPn1e n1e vss cparasitic c=1f
XPn2 n2 vss cparasitic c=1f
.ends shira_phbuf
