* shira_bootsw: bootstrapped NMOS sampling switch, on while ck is high
.subckt shira_bootsw in out ck ckb vdd vss
* The gate discharges into the boot cap's bottom plate bb, and XM4's gate follows bb, never vss.
* This aims to keep every device within vdd across any two of its terminals.
* main switch
* 12u for Ron <= 150 ohm at slow over vcm +- 0.3 V (8u gave 195 ohm)
XMS  in   g    out  vss sg13_lv_nmos w=12u  l=0.13u ng=6
* bottom plate to the input
* Keep XM9 small. XM7 must overpower it at turn-off, or bb and XM10's gate drive stay up.
XM9  in   g    bb   vss sg13_lv_nmos w=0.5u l=0.13u
* bottom plate to vss
* 1u, so bb falls no faster than XM13 and XM10 can pull the gate after it
XM7  bb   ckb  vss  vss sg13_lv_nmos w=1u   l=0.13u
* top plate to vdd, body on tb
* 3u feeds the gate's first 0.8 V at turn-on, so bb does not undershoot vss
XM3  vdd  g    tb   tb  sg13_lv_pmos w=3u   l=0.13u
* top plate to the gate, gate on p
* 0.4u. Smaller overstresses g - bb at turn-off. Larger pushes bb below vss at turn-on.
XM4  g    p    tb   tb  sg13_lv_pmos w=0.4u l=0.13u
* p to vdd while ck is low
* minimum size, little charge kicked into p
XM5  p    ck   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
* p to bb when ck rises, minimum size
XM6a p    ck   bb   vss sg13_lv_nmos w=0.3u l=0.13u
* p follows bb once bb nears vdd
XM6b p    g    bb   vss sg13_lv_nmos w=0.5u l=0.13u
* gate discharge into bb
* XM13 (gate at vdd) shields XM10. XM13 2u for a 0.2 ns gate fall, XM10 0.5u for little charge on g.
XM13 g    vdd  x    vss sg13_lv_nmos w=2u   l=0.13u
XM10 x    ckb  bb   vss sg13_lv_nmos w=0.5u l=0.13u
* boot cap, 0.35 pF
* ~6x the gate load, for k ~ 0.88
XCb  tb   bb   cap_cmim w=15.2u l=15.2u
* estimated bottom-plate parasitic
XCpb bb   vss  cparasitic c=15f
* bb ballast, 40 fF
* It steadies the floating cap pair at turn-on. Parasitics alone let bb fall 0.1-0.2 V below vss.
* It costs 40 fF of input kickback.
XCbb bb   vss  cap_cmim w=5.1u l=5.1u
* estimated top plate and gate wiring
XCpt tb   vss  cparasitic c=5f
XCpg g    vss  cparasitic c=5f
.ends shira_bootsw
