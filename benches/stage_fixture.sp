* SHIRA whole-stage bench fixture
* The including deck sets sup0 and t_ramp and drives vsp and vsn.
.include $ROOT/cells/shira_stage.spice
.include $ROOT/cells/shira_load.spice
.include $ROOT/benches/stage_sources.sp
* bias currents, 20 uA each, ramped with the supplies
Ibias 0 ibias pwl(0 {sup0*20u} {t_ramp} 20u)
Ibiasl 0 ibiasl pwl(0 {sup0*20u} {t_ramp} 20u)
* the stage, its decision loads and its next stage
Xdut vinp vinn vrefp vrefn vcm ibias p1 p1e p2 voutp voutn dhi dlo vdd 0 shira_stage
Cdhi dhi 0 20f
Cdlo dlo 0 20f
Xld voutp voutn vrefp vrefn vcm ibiasl p1 p2 p2e vddl 0 shira_load
