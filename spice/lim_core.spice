* lim_core: the gain chain with its six rectifiers.
* The stages' tails hang on vbn; the rectifiers' tails on their own line vbr (the held reading:
* the rectifiers' current is mixed for the RSSI slope, the stages keep PTAT/R).
.subckt lim_core vdd vss inp inn outp outn o1p o1n o4p o4n isum vbn vbr en
xst1 vdd vss inp inn o1p o1n vbn en lim_stage
xst2 vdd vss o1p o1n o2p o2n vbn en lim_stage
xst3 vdd vss o2p o2n o3p o3n vbn en lim_stage
xst4 vdd vss o3p o3n o4p o4n vbn en lim_stage
xst5 vdd vss o4p o4n outp outn vbn en lim_stage
xr0 vdd vss inp inn isum vbr en lim_rect
xr1 vdd vss o1p o1n isum vbr en lim_rect
xr2 vdd vss o2p o2n isum vbr en lim_rect
xr3 vdd vss o3p o3n isum vbr en lim_rect
xr4 vdd vss o4p o4n isum vbr en lim_rect
xr5 vdd vss outp outn isum vbr en lim_rect
.ends lim_core
