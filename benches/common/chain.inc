* chain: the gain chain (lim_core) with its bias cell and its offset loop closed, enabled,
* with the speed-up off (os_fast low, as after a wake), for the .ac and .noise decks; no
* sequencer. The deck drives inp and inn from a source on vcm (the bias cell's replica of
* the chain's common mode). isum sits at an ideal VDD - 0.45 V, the level of rssi_iv's
* PMOS diode (Visum's current is the rectifiers' sum). Loads: 0.2 pF on outp and outn.
.include ibias_ptat.inc
.include ../../spice/lim_core.spice
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vosf os_fast 0 0
Xib ibias en vdd ibias_ptat
Xbias vdd vss ibias en vbn vbp vcm pd bias
Xos vdd vss o4p o4n o1p o1n vbn vbp os_fast en os_loop
Xcore vdd vss inp inn outp outn o1p o1n o4p o4n isum vbn en lim_core
Visum isum 0 {vdd-0.45}
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p
