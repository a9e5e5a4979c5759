* The chain with its bias cell and offset loop, enabled, speed-up off, for .ac and .noise.
.include ibias_ptat.inc
.include ../../spice/lim_core.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vosf os_fast 0 0
Xib ibias en vdd ibias_ptat
Xbias vdd vss ibias en vbn vbp vbr vcm pd bias
Xos vdd vss o4p o4n o1p o1n vbn vbp os_fast en os_loop
Xcore vdd vss inp inn outp outn o1p o1n o4p o4n isum vbn vbr en lim_core
Visum isum 0 {vdd-0.45}
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p
* the top-level wiring on these nets (the macro's flat extraction less the leaves' own, made by
* make wiring: design review R30); its couplings to the block's other nets lumped to vss
.include ../../build/wiring/atrelo_wiring.spice
Xwire vss inp inn outp outn o1p o1n o4p o4n isum vbn vbp vbr vcm pd ibias en os_fast atrelo_wiring_chain
