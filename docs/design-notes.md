# SHIRA design notes

Each design failure met on the way, with its cause and its fix. Newest last. Figures are from the
schematic (transistors and kit passives, estimated wire loads) unless a note says otherwise.

## Plain switches at mid-supply (slow corner)
- Failure: an sg13_lv transmission gate 2u/2u passing 0.54 V (vcm at 1.08 V) with 0/1.08 V gates
  measured 66 kOhm at ss, -40 C (a one-device ngspice check run before any cell was drawn; Vth near
  0.48 V there). A feedback or vcm DAC switch of that kind would leave the amplify phase unsettled.
- Cause: at the slow corner vcm is 0.54 V, so each half of a TG has only ~0.54 V of gate drive, near
  threshold after body effect.
- Fix: the feedback switches and the vcm DAC switches in `shira_sc` are NMOS with a bootstrapped gate
  (Vgs ~0.8 vdd, kept under vdd with the ends up to 0.3 V apart); small switches whose caps settle in
  p1 anyway (comparator SC network, CMFB refresh, output reset) stay plain TGs, each shown to settle at
  slow.
