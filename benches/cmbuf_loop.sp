Punctra CMBUF loop gain with 1 pF and with the coil and filter at both ends of the trimmed leg
.include $ROOT/benches/coil.inc

* Leg resistance at the trimmed code: lowest at slow_cold, highest at fast_cold.
* The lengths are only first guesses at 260 ohm/sq, because the control block
* rescales them to this corner's sheet resistance and temperature.
.param leg_low=31.6k leg_high=38.3k
.param length_low=121u length_high=147u

vsupply vdd 0 {vdd}

* 1 pF alone
xbuf_1pf vcm_1pf fb_1pf ibias_1pf bias_1pf vdd vdd 0 punctra_cmbuf
ibias_1pf ibias_1pf 0 10u
vprobe_1pf fb_1pf vcm_1pf dc 0 ac 1
cload_1pf vcm_1pf 0 1p

* 1 pF, coil centre tap and the filter at the lowest leg
xbuf_low vcm_low fb_low ibias_low bias_low vdd vdd 0 punctra_cmbuf
ibias_low ibias_low 0 10u
vprobe_low fb_low vcm_low dc 0 ac 1
cload_low vcm_low 0 1p
xcoil_low leg_p_low leg_n_low vcm_low punctra_coil
xleg_p_low leg_p_low punctra_leg length={length_low}
xleg_n_low leg_n_low punctra_leg length={length_low}

* the same at the highest leg
xbuf_high vcm_high fb_high ibias_high bias_high vdd vdd 0 punctra_cmbuf
ibias_high ibias_high 0 10u
vprobe_high fb_high vcm_high dc 0 ac 1
cload_high vcm_high 0 1p
xcoil_high leg_p_high leg_n_high vcm_high punctra_coil
xleg_p_high leg_p_high punctra_leg length={length_high}
xleg_n_high leg_n_high punctra_leg length={length_high}

* copies of both legs at 1 uA, which read their resistance at this corner
isense_low 0 sense_low dc 1u
xsense_low sense_low 0 0 rppd w=1u l={length_low} b=0
isense_high 0 sense_high dc 1u
xsense_high sense_high 0 0 rppd w=1u l={length_high} b=0

.csparam supply={vdd}
.csparam target_low={leg_low}
.csparam target_high={leg_high}
.csparam start_low={length_low}
.csparam start_high={length_high}

.control
set num_threads=1

* legs to their target resistance, twice because of the end resistance
let low = start_low
let high = start_high
repeat 2
  op
  let low = low * target_low / (v(sense_low) / 1u)
  let high = high * target_high / (v(sense_high) / 1u)
  alterparam length_low = $&low
  alterparam length_high = $&high
  reset
end

op
let leg = v(sense_low) / 1u / 1k
echo "leg_low_kohm = $&leg"
let leg = v(sense_high) / 1u / 1k
echo "leg_high_kohm = $&leg"
let offset = 1000*(v(vcm_1pf) - supply/4)
echo "vcm_offset_mv = $&offset"

ac dec 40 1 10g

* loop gain through the probe, one file for each load
set wr_singlescale
set wr_vecnames
let gain = db(-v(vcm_1pf)/v(fb_1pf))
let phase = cph(-v(vcm_1pf)/v(fb_1pf))*180/pi
wrdata loop_1pf.txt gain phase
let gain = db(-v(vcm_low)/v(fb_low))
let phase = cph(-v(vcm_low)/v(fb_low))*180/pi
wrdata loop_coil_low.txt gain phase
let gain = db(-v(vcm_high)/v(fb_high))
let phase = cph(-v(vcm_high)/v(fb_high))*180/pi
wrdata loop_coil_high.txt gain phase
.endc
.end
