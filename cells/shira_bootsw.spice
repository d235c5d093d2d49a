* shira_bootsw: bootstrapped NMOS sampling switch (Abo-Gray style), on while ck is high.
* in = driven side (input source), out = capacitor side (one 0.5 pF Cs or Cf unit).
* ck/ckb = buffered phase and complement (q1/q1b). Boot cap Cb is charged to vdd while ck is low
* (tb = vdd, bb = vss) and in the on phase sits between bb = in and the gate: Vgs ~ k*vdd, k ~ 0.9.
* Protection: no device sees more than vdd across gate-source, gate-drain or drain-source
*  - the gate discharges into the boot cap's bottom plate bb (XM13, XM10), which XM7 pulls to vss:
*    g - bb <= k*vdd at every instant, and XM13 (gate at vdd) keeps XM10's gate-drain below vdd;
*  - the PMOS gate of XM4 follows bb (XM6a, XM6b), never vss, so |Vgs(XM4)| <= k*vdd;
*  - XM3/XM4 bodies on tb, the highest node in the on phase (no forward-biased well junction).
* Internal nodes: g (switch gate), tb/bb (boot cap top/bottom), p (gate of XM4), x (between XM13, XM10).
.subckt shira_bootsw in out ck ckb vdd vss
* main switch: Ron <= 150 ohm at slow and slow_hot over vcm +- 0.3 V with Vgs ~ 0.95 V (8u gave
* 195 ohm there); gate load ~ 35 fF
XMS  in   g    out  vss sg13_lv_nmos w=12u  l=0.13u ng=6
* bottom plate to the input in the on phase; gate is g itself (Vgs = k*vdd). Small: bb (~70 fF to
* ground) follows the input with ~0.15 ns lag, and XM7 must overpower it at turn-off (2u held bb,
* and so XM10's gate drive, up: the gate was still at 1.84 V 1 ns after ck fell, at fast)
XM9  in   g    bb   vss sg13_lv_nmos w=0.5u l=0.13u
* bottom plate to vss while ck is low; it also sinks the gate's charge at turn-off, against XM9 until
* g has fallen. 1u: not faster than XM13/XM10 can pull g after it (4u left g - bb at 1.37 V for
* ~50 ps at fast)
XM7  bb   ckb  vss  vss sg13_lv_nmos w=1u   l=0.13u
* top plate to vdd while ck is low (gate g = 0); body on tb; in the on phase Vgs = 0, Vds = vin.
* 3u: at turn-on it feeds the first ~0.8 V of the gate from vdd, so the floating cap pair does not
* sag and bb does not undershoot below vss
XM3  vdd  g    tb   tb  sg13_lv_pmos w=3u   l=0.13u
* top plate to the gate in the on phase; gate p = bb, so |Vgs| = k*vdd. 0.4u: at turn-off g must
* follow tb down as XM7 pulls bb (0.3u/0.3u left g - bb at 1.50 V at fast); bigger draws the gate's
* charge out of the floating cap pair at turn-on and pushes bb below vss (0.6u: ck - bb 1.42 V)
XM4  g    p    tb   tb  sg13_lv_pmos w=0.4u l=0.13u
* p to vdd while ck is low: XM4 off (p = tb = vdd). Minimum size: less charge kicked into p (a
* small node) when ck rises
XM5  p    ck   vdd  vdd sg13_lv_pmos w=0.3u l=0.13u
* p to bb when ck rises (bb still at vss): starts XM4 without ever taking p below bb; minimum size,
* p is only a ~4 fF node
XM6a p    ck   bb   vss sg13_lv_nmos w=0.3u l=0.13u
* p follows bb with the boosted gate g (XM6a alone is weak once bb nears vdd)
XM6b p    g    bb   vss sg13_lv_nmos w=0.5u l=0.13u
* gate discharge while ck is low, into bb (then through XM7 to vss); XM13 (gate vdd) shields XM10.
* XM13 2u for a gate fall of ~0.2 ns; XM10 0.5u: its turn-off charge (at ck's rise) lands on g
XM13 g    vdd  x    vss sg13_lv_nmos w=2u   l=0.13u
XM10 x    ckb  bb   vss sg13_lv_nmos w=0.5u l=0.13u
* boot cap 0.35 pF (15.2 um square): ~6x the ~60 fF gate load (XMS, XM9, XM6b, XM3 gates, XM4/XM13
* drains, wiring), k = Cb/(Cb + Cload) ~ 0.88
XCb  tb   bb   cap_cmim w=15.2u l=15.2u
* estimated wiring and MIM bottom-plate parasitics: bb ~ 15 fF (MIM bottom plate to substrate,
* ~5% of Cb), tb ~ 5 fF (metal route to XM4/XM3), g ~ 5 fF (gate route to XMS/XM9)
XCpb bb   vss  cparasitic c=15f
* 40 fF MIM from bb to vss: ballast for the floating cap pair. At turn-on the gate's charge comes
* partly out of the pair before XM9 closes; with ~20 fF of parasitics alone bb fell 0.1-0.2 V below
* vss and p with it (ck - p, ck - bb over vdd). Costs only 40 fF of input kickback at turn-on.
XCbb bb   vss  cap_cmim w=5.1u l=5.1u
XCpt tb   vss  cparasitic c=5f
XCpg g    vss  cparasitic c=5f
.ends shira_bootsw
