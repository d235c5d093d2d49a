* SHIRA whole-stage bench fixture, included by the residue, startup, mismatch and tone decks: the
* sources of benches/stage_sources.sp (sup0, t_ramp and the inputs at vsp, vsn come from the including
* deck), the bias currents, the stage and its next stage. The bias currents ramp with the supplies.
.include $ROOT/cells/shira_stage.spice
.include $ROOT/cells/shira_load.spice
.include $ROOT/benches/stage_sources.sp
* --- bias: 20 uA from a bench current source into the stage's diode; the load's own bias likewise
Ibias 0 ibias pwl(0 {sup0*20u} {t_ramp} 20u)
Ibiasl 0 ibiasl pwl(0 {sup0*20u} {t_ramp} 20u)
* --- the stage, its decision outputs loaded by 20 fF, and its next stage
Xdut vinp vinn vrefp vrefn vcm ibias p1 p1e p2 voutp voutn dhi dlo vdd 0 shira_stage
Cdhi dhi 0 20f
Cdlo dlo 0 20f
Xld voutp voutn vrefp vrefn vcm ibiasl p1 p2 p2e vddl 0 shira_load
