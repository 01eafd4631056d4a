Punctra output noise estimate, one phase held on

* ngspice has no periodic noise analysis, so the switched filter is frozen
* in phase 0: a reaches C0 and b reaches C2 through their switches, each
* through its trim leg at code 14. .noise then integrates kT/C of one
* capacitor on each side with the legs, switches and followers. The
* switched filter moves the same noise into its band around f0.
vdd vdd 0 {vdd}
ibias ibias 0 10u
xbias vcm vcm ibias vdd 0 punctra_cmbuf

* coil legs with their resistance, centre tap on vcm
vin inp_src vcm dc 0 ac 1
rcoilp inp_src inp 15
rcoiln inn vcm 15
ccoilp inp 0 10p
ccoiln inn 0 10p

* code 14
vhigh high 0 {vdd}
xtrim inp inn a b 0 high high high 0 vdd 0 punctra_rtrim
xcore a b 0 vdd vdd vdd vdd 0 punctra_core
xwires a b 0 vdd vdd vdd 0 punctra_wires
xoutp a outp ibias vdd 0 punctra_outbuf
xoutn b outn ibias vdd 0 punctra_outbuf
coutp outp 0 1p
coutn outn 0 1p
.include $ROOT/spice/punctra_wires.spice

* The plates behind open switches have no DC path of their own
.option rshunt=1e9

.control
set num_threads=1

* the RC noise, below 1 MHz with the phase frozen
noise v(outp, outn) vin dec 40 1k 1meg
setplot noise2
let band_uv = onoise_total*1e6
echo "noise_rc_uvrms = $&band_uv"

* everything up to 200 MHz, mostly the followers
noise v(outp, outn) vin dec 40 1k 200meg
setplot noise4
let wide_uv = onoise_total*1e6
echo "noise_wide_uvrms = $&wide_uv"

* density at f0
noise v(outp, outn) vin lin 1 4meg 4meg
setplot noise5
let density_nv = onoise_spectrum*1e9
echo "density_f0_nv = $&density_nv"
.endc
.end
