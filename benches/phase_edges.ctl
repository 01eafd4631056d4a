* Switch-on crossings of each gate against the clock edge that moved it
.control
set num_threads=1
save v(xcore.ph0) v(xcore.ph1) v(xcore.ph2) v(xcore.ph3) v(vth_g) i(vthd)

* A 50 ps step moves every edge later by about 20 ps alike against a 10 ps
* step, and each gap by under 2 ps (typ), in a quarter of the time. The model
* uses only differences between edges.
tran 50p 330n

* Turn-on level as in the gap deck: VGS at 12.31 uA with 50 mV across one
* switch, above its VDD/4 source. Every crossing starts at -1, because a
* failed meas keeps its old value.
let missing = 0
let von = -1
meas tran von find v(vth_g) when i(vthd)=-12.31e-6 > /dev/null
let missing = missing + (von lt 0)

* first period of the ring after reset
let r0 = -1
let r1 = -1
let r2 = -1
let r3 = -1
let f0 = -1
let f1 = -1
let f2 = -1
let f3 = -1
meas tran r0 when v(xcore.ph0)=$&von rise=1 > /dev/null
meas tran r1 when v(xcore.ph1)=$&von rise=1 > /dev/null
meas tran r2 when v(xcore.ph2)=$&von rise=1 > /dev/null
meas tran r3 when v(xcore.ph3)=$&von rise=1 > /dev/null
meas tran f0 when v(xcore.ph0)=$&von fall=1 > /dev/null
meas tran f1 when v(xcore.ph1)=$&von fall=1 > /dev/null
meas tran f2 when v(xcore.ph2)=$&von fall=1 > /dev/null
meas tran f3 when v(xcore.ph3)=$&von fall=1 > /dev/null
let missing = missing + (r0 lt 0) + (r1 lt 0) + (r2 lt 0) + (r3 lt 0)
let missing = missing + (f0 lt 0) + (f1 lt 0) + (f2 lt 0) + (f3 lt 0)

* each crossing less the last clock edge before it
let on0 = 1e12*(r0 - clk_first - clk_period*floor((r0 - clk_first)/clk_period))
let on1 = 1e12*(r1 - clk_first - clk_period*floor((r1 - clk_first)/clk_period))
let on2 = 1e12*(r2 - clk_first - clk_period*floor((r2 - clk_first)/clk_period))
let on3 = 1e12*(r3 - clk_first - clk_period*floor((r3 - clk_first)/clk_period))
let off0 = 1e12*(f0 - clk_first - clk_period*floor((f0 - clk_first)/clk_period))
let off1 = 1e12*(f1 - clk_first - clk_period*floor((f1 - clk_first)/clk_period))
let off2 = 1e12*(f2 - clk_first - clk_period*floor((f2 - clk_first)/clk_period))
let off3 = 1e12*(f3 - clk_first - clk_period*floor((f3 - clk_first)/clk_period))
if missing = 0
  echo "von_v = $&von"
  echo "on0_ps = $&on0"
  echo "on1_ps = $&on1"
  echo "on2_ps = $&on2"
  echo "on3_ps = $&on3"
  echo "off0_ps = $&off0"
  echo "off1_ps = $&off1"
  echo "off2_ps = $&off2"
  echo "off3_ps = $&off3"
else
  echo "Error: $&missing crossings missing, no edge printed"
end
.endc
