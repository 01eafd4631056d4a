Punctra OUTBUF gain, input capacitance and current source headroom
vsupply vdd 0 {vdd}

* Bias line: the same diode unit as CMBUF's, fed by the 10 uA sink
xdiode bias bias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
ibias bias 0 10u

* 4 MHz tone at VDD/4 through the leg resistance
vcm vcm 0 {vdd/4}
vtone src vcm dc 0 ac 1 sin(0 20m 4meg)
rsource src in 20k

vsense vdd vdd_buffer dc 0
xdut in out bias vdd vdd_buffer 0 punctra_outbuf
cload out 0 1p

.control
set num_threads=1
op
let headroom_mv = (v(vdd_buffer) - v(out))*1000
let isource_ua = i(vsense)*1e6
echo headroom_mv = $&headroom_mv
echo isource_ua = $&isource_ua

ac lin 1 4meg 4meg
let gain_4mhz_db = db(v(out)/v(in))
let admittance = -i(vtone)/v(in)
let cin_ff = imag(admittance)/(2*pi*4e6)*1e15
echo gain_4mhz_db = $&gain_4mhz_db
echo cin_ff = $&cin_ff
.endc
.end
