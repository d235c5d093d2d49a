* shira_phbuf: phase buffers of the SHIRA stage
.subckt shira_phbuf p1 p1e p2 q1 q1b q1e q1eb q2 q2b clkc vdd vss
* PMOS twice the NMOS, for 10-90% edges <= 150 ps at slow

* P1
* q1b, one inverter on p1
* 8u/16u, ~0.45 kOhm into ~130 fF at slow
XM1bp q1b p1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XM1bn q1b p1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* q1, pre-driver and output inverter
* pre-driver 2u/4u drives ~35 fF in ~40 ps
XM1ip n1 p1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM1in n1 p1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
XM1p q1 n1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
XM1n q1 n1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* P1E
* q1eb one inverter, q1e two, half the load of q1
XM1ebp q1eb p1e vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XM1ebn q1eb p1e vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XM1eip n1e p1e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM1ein n1e p1e vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM1ep q1e n1e vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
XM1en q1e n1e vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* COMPARATOR CLOCK
* clkc is an inverter on q1e itself, so it rises only after the top-plate switches' gate drive has
* fallen.
* 5u/10u into ~60 fF in < 150 ps at slow
XMckp clkc q1e vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
XMckn clkc q1e vss vss sg13_lv_nmos w=5u l=0.13u ng=2

* P2
* as p1, output inverter 10u/20u for ~140 fF with the comparators' switches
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
