* lim_core: the atrelo limiting chain with its successive-detection rectifiers.
* st1..st5 in cascade, DC-coupled; r0 on the input, rK on stK's outputs; all six
* rectifier outputs joined at isum (a PMOS diode in rssi_iv sources their current).
* o1p/o1n are st1's outputs, where os_loop's aux pair drains; o4p/o4n are st4's, which
* os_loop senses; outp/outn are st5's.
* Wire loads are estimates until the core is drawn (removed once extracted).
* en (1 = on) holds the stage and rectifier tails at vdd in power-down.
* Ports: vdd vss inp inn outp outn o1p o1n o4p o4n isum vbn en
.subckt lim_core vdd vss inp inn outp outn o1p o1n o4p o4n isum vbn en
xst1 vdd vss inp inn o1p o1n vbn en lim_stage
xst2 vdd vss o1p o1n o2p o2n vbn en lim_stage
xst3 vdd vss o2p o2n o3p o3n vbn en lim_stage
xst4 vdd vss o3p o3n o4p o4n vbn en lim_stage
xst5 vdd vss o4p o4n outp outn vbn en lim_stage
xr0 vdd vss inp inn isum vbn en lim_rect
xr1 vdd vss o1p o1n isum vbn en lim_rect
xr2 vdd vss o2p o2n isum vbn en lim_rect
xr3 vdd vss o3p o3n isum vbn en lim_rect
xr4 vdd vss o4p o4n isum vbn en lim_rect
xr5 vdd vss outp outn isum vbn en lim_rect
* wire loads (estimates): ~5 fF each stage-to-stage net (a ~40 um run with its tap),
* 3 fF on each input, 15 fF on isum (a ~150 um run past the six rectifiers)
Cwip inp vss 3f
Cwin inn vss 3f
Cw1p o1p vss 5f
Cw1n o1n vss 5f
Cw2p o2p vss 5f
Cw2n o2n vss 5f
Cw3p o3p vss 5f
Cw3n o3n vss 5f
Cw4p o4p vss 5f
Cw4n o4n vss 5f
Cw5p outp vss 5f
Cw5n outn vss 5f
Cwis isum vss 15f
.ends lim_core
