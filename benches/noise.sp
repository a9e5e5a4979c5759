* noise: input-referred noise at 2 MHz, less the 1 kOhm source's own
.include common/chain.inc
Ecm cm 0 vcm 0 1
Vin sp cm dc 0 ac 1
Rp sp inp 500
Rn cm inn 500
* the corner's temperature as a node, for the control block
Btemp tnode 0 V = temper
.control
set num_threads=1
op
let tk = v(tnode) + 273.15
* the source's own noise, 4kT x 1 kOhm, kept as a string across the plot change
let vsrc2 = 4*1.380649e-23*tk*1000
set vsrc2s = "$&vsrc2"
noise v(outp,outn) Vin lin 3 1.99meg 2.01meg
setplot noise1
let vin_total = inoise_spectrum[1]
let vn_nv = 1e9*sqrt(vin_total^2 - $vsrc2s)
let vtot_nv = 1e9*vin_total
echo "vn_nv = $&vn_nv"
echo "vtot_nv = $&vtot_nv"
.endc
.end
