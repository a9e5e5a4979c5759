* if_source: 2 MHz differential tone with a DC offset on inp, from 1 kOhm, common mode on vcm.
.subckt if_source inp inn vcm amp ofs
Ecm cm 0 vcm 0 1
Bp sp cm V = v(ofs) + 0.5*v(amp)*sin(2*pi*2e6*time)
Bn sn cm V = -0.5*v(amp)*sin(2*pi*2e6*time)
Rp sp inp 500
Rn sn inn 500
.ends if_source
