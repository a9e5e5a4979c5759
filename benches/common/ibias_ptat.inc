* ibias_ptat: the bench's bias current, (kT/q) ln 8 over a kit rppd, gated by en (R3).
.subckt ibias_ptat ibias en vref
* the PTAT voltage: kT/q at the simulation temperature, times ln 8
Bptat nptat 0 V = 8.617333e-5*(temper+273.15)*ln(8)
Vsense nptat nr 0
* 53.8 mV / 10 uA = 5.38 kOhm at 27 C, typical sheet: 1 um wide rppd, 20.6 squares with heads
XRptat nr 0 0 rppd w=1e-6 l=20.65e-6 b=0 m=1
* copy, gated smoothly by en about vref/2 (a 10 mV wide edge keeps the solver calm)
Bcopy 0 ibias I = i(Vsense)*0.5*(1+tanh((v(en)-0.5*v(vref))/0.01))
.ends ibias_ptat
