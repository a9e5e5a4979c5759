* if_source: the driver of the benches. A 2 MHz differential tone of peak v(amp) (volts,
* differential) and an optional DC offset v(ofs) in series with inp, from a 1 kOhm source
* (500 Ohm a side). Its common mode follows vcm through an ideal follower, standing for
* the driving stage's common-mode feedback (architecture, signal path).
.subckt if_source inp inn vcm amp ofs
Ecm cm 0 vcm 0 1
Bp sp cm V = v(ofs) + 0.5*v(amp)*sin(2*pi*2e6*time)
Bn sn cm V = -0.5*v(amp)*sin(2*pi*2e6*time)
Rp sp inp 500
Rn sn inn 500
.ends if_source
