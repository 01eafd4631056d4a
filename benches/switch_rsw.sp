Punctra switch resistance and capacitor value at 1 MHz
.include $ROOT/spice/punctra_wires.spice
.param vcm={vdd/4}
vdd vdd 0 {vdd}

* One core per phase, that phase held on: a reaches Ck, b reaches C(k+2).
* b is driven in antiphase, as in the filter, because the opposite plates
* couple by about 0.2 pF through the plate tracks and that coupling counts
* twice when they swing apart.
va0 a0 0 dc {vcm} ac 1
vb0 b0 0 dc {vcm} ac 1 180
va1 a1 0 dc {vcm} ac 1
vb1 b1 0 dc {vcm} ac 1 180
va2 a2 0 dc {vcm} ac 1
vb2 b2 0 dc {vcm} ac 1 180
va3 a3 0 dc {vcm} ac 1
vb3 b3 0 dc {vcm} ac 1 180
xdut0 a0 b0 0 vdd vdd vdd vdd 0 punctra_core
xdut1 a1 b1 vdd 0 vdd vdd vdd 0 punctra_core
xdut2 a2 b2 vdd vdd 0 vdd vdd 0 punctra_core
xdut3 a3 b3 vdd vdd vdd 0 vdd 0 punctra_core

* switch nodes with every switch open, loaded as in the filter: trim legs
* (code 12) to AC ground, both output followers, the wiring from the macro's extraction; a and b
* step in antiphase at every edge, so b is driven in antiphase here too
vcpa ap 0 dc {vcm} ac 1
vcpb bp 0 dc {vcm} ac 1 180
vleg leg 0 {vcm}
vtrim high 0 {vdd}
ibias ibias 0 10u
xbias vcmx vcmx ibias pbias vdd vdd 0 punctra_cmbuf
xtrim leg leg ap bp 0 high high 0 0 vdd 0 punctra_rtrim
xcp ap bp vdd vdd vdd vdd vdd 0 punctra_core
xoutp ap outp pbias vdd vdd 0 punctra_outbuf
xoutn bp outn pbias vdd vdd 0 punctra_outbuf
coutp outp 0 1p
coutn outn 0 1p
xwires ap bp vdd vdd vdd vdd 0 0 0 0 outp outn 0 punctra_wires

* the same nodes without the trim legs, whose capacitance lies along the
* leg resistance and takes no part in the charge sharing at a switch edge
vcna an 0 dc {vcm} ac 1
vcnb bn 0 dc {vcm} ac 1 180
xcn an bn vdd vdd vdd vdd vdd 0 punctra_core
xoutpn an outpn pbias vdd vdd 0 punctra_outbuf
xoutnn bn outnn pbias vdd vdd 0 punctra_outbuf
coutpn outpn 0 1p
coutnn outnn 0 1p
xwiresn an bn vdd vdd vdd vdd 0 0 0 0 outpn outnn 0 punctra_wires

* The plates behind open switches have no DC path of their own. With
* 1e12 the operating point still fell back to a transient at fast_cold.
.option rshunt=1e9

.control
set num_threads=1
ac lin 1 1meg 1meg
let w = 2*pi*1e6
let za0 = -v(a0)/i(va0)
let za1 = -v(a1)/i(va1)
let za2 = -v(a2)/i(va2)
let za3 = -v(a3)/i(va3)
let zb0 = -v(b0)/i(vb0)
let zb1 = -v(b1)/i(vb1)
let zb2 = -v(b2)/i(vb2)
let zb3 = -v(b3)/i(vb3)
let rsw = max(max(max(real(za0), real(za1)), max(real(za2), real(za3))), max(max(real(zb0), real(zb1)), max(real(zb2), real(zb3))))
let rmin = min(min(min(real(za0), real(za1)), min(real(za2), real(za3))), min(min(real(zb0), real(zb1)), min(real(zb2), real(zb3))))
let c0 = -1/(w*imag(za0))
let c1 = -1/(w*imag(za1))
let c2 = -1/(w*imag(za2))
let c3 = -1/(w*imag(za3))
let cmean = (c0 + c1 + c2 + c3)/4
let cspread = 100*(max(max(c0, c1), max(c2, c3)) - min(min(c0, c1), min(c2, c3)))/cmean
let rswr = real(rsw)
let rminr = real(rmin)
let cpf = real(cmean)*1e12
let cspr = real(cspread)
let cpa = real(imag(-i(vcpa)/v(ap))/w*1e15)
let cpb = real(imag(-i(vcpb)/v(bp))/w*1e15)
let cp = max(cpa, cpb)
echo "rsw_ohm = $&rswr"
echo "rsw_min_ohm = $&rminr"
echo "c_pf = $&cpf"
echo "c_spread_pct = $&cspr"
echo "cp_ff = $&cp"
echo "cp_a_ff = $&cpa"
echo "cp_b_ff = $&cpb"
let cpna = real(imag(-i(vcna)/v(an))/w*1e15)
let cpnb = real(imag(-i(vcnb)/v(bn))/w*1e15)
echo "cp_node_a_ff = $&cpna"
echo "cp_node_b_ff = $&cpnb"

* each capacitor through its own a-switch, for the model
let c0pf = real(c0)*1e12
let c1pf = real(c1)*1e12
let c2pf = real(c2)*1e12
let c3pf = real(c3)*1e12
echo "c0_pf = $&c0pf"
echo "c1_pf = $&c1pf"
echo "c2_pf = $&c2pf"
echo "c3_pf = $&c3pf"

* each switch, named by the capacitor that it joins to a or b
let rswa0 = real(za0)
let rswa1 = real(za1)
let rswa2 = real(za2)
let rswa3 = real(za3)
let rswb0 = real(zb2)
let rswb1 = real(zb3)
let rswb2 = real(zb0)
let rswb3 = real(zb1)
echo "rsw_a0_ohm = $&rswa0"
echo "rsw_a1_ohm = $&rswa1"
echo "rsw_a2_ohm = $&rswa2"
echo "rsw_a3_ohm = $&rswa3"
echo "rsw_b0_ohm = $&rswb0"
echo "rsw_b1_ohm = $&rswb1"
echo "rsw_b2_ohm = $&rswb2"
echo "rsw_b3_ohm = $&rswb3"
.endc
.end
