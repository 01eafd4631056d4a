Punctra output noise estimate, one phase held on

* ngspice has no periodic noise analysis, so the switched filter is frozen
* in phase 0: a reaches C0 and b reaches C2 through their switches, each
* through its trim leg at code 14. .noise then integrates kT/C of one
* capacitor on each side with the legs, switches and followers. At f0 the
* held 60 pF shorts the leg's noise, so the frozen density at f0 is the
* followers' alone. The running filter passes its loop's thermal noise like
* the signal, about 4kT R G0 for the loop resistance R = 2 (Rleg + Rsw), which
* the deck adds from the leg and the switch of the same netlist.
vdd vdd 0 {vdd}
ibias ibias 0 10u
xbias vcm vcm ibias bias vdd vdd 0 punctra_cmbuf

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
xwires a b 0 vdd vdd vdd 0 0 0 0 outp outn 0 punctra_wires
xoutp a outp bias vdd vdd 0 punctra_outbuf
xoutn b outn bias vdd vdd 0 punctra_outbuf
coutp outp 0 1p
coutn outn 0 1p
.include $ROOT/spice/punctra_wires.spice

* loop resistance at code 14: one leg at 1 kHz, one switch of phase 0 at
* 1 MHz, both small-signal because rshunt leaks about 30 nA out of the leg's
* nodes at DC
vlegin legin 0 dc {vdd/4} ac 1
vlegout legout 0 {vdd/4}
vlegn legn 0 {vdd/4}
xlegs legin legn legout legn 0 high high high 0 vdd 0 punctra_rtrim
vswitch sw 0 dc {vdd/4} ac 1
vswitchb swb 0 dc {vdd/4}
xswitch sw swb 0 vdd vdd vdd vdd 0 punctra_core
btemp kelvin 0 v = temper + 273.15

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
echo "density_followers_nv = $&density_nv"
set followers_nv = "$&density_nv"

* the loop's thermal noise in band, 4kT R G0 with G0 = 8/pi^2, through the
* followers' gain at f0
op
let tk = v(kelvin)
set kelvin_k = "$&tk"
ac lin 1 1k 1k
let rleg = real(-1/i(vlegin))
set rleg_ohm = "$&rleg"
ac lin 1 1meg 1meg
let rsw = real(-1/i(vswitch))
set rsw_ohm = "$&rsw"
ac lin 1 4meg 4meg
let follower = abs(v(outp)/v(a))
let rloop = 2*($rleg_ohm + $rsw_ohm)
let loop_nv = 1e9*sqrt(4*1.380649e-23*$kelvin_k*rloop*8/(pi*pi))*follower
let band_nv = sqrt(loop_nv^2 + $followers_nv^2)
let rloop_kohm = rloop/1000
echo "rloop_kohm = $&rloop_kohm"
echo "density_loop_nv = $&loop_nv"
echo "density_band_nv = $&band_nv"
.endc
.end
