# Punctra datasheet

Punctra is a clock-tuned, differential 4-path switched-RC bandpass filter macro for IHP SG13G2 (sg13_lv devices). It takes the excitation carrier of an inductive position sensor out of the receive coil's signal ahead of the demodulator. The centre f0 follows a clock at 4·f0 from 1 to 5 MHz, and the bandwidth of 80 kHz at f0 = 4 MHz is set by a 5-bit trim of the leg resistance, written once in production test. The macro runs from 1.08 to 1.32 V over −40 to 105 C.

```
              coil, centre tap on vcm
   inp ──┬── RTRIM leg ──── a ──┬──────────────── OUTBUF ── outp
         │                      │   CORE: 4 x 60 pF,
   inn ──┴── RTRIM leg ──── b ──┼── 8 NMOS switches, ─── OUTBUF ── outn
             trim[4:0]          │   final drivers
                                │        ▲ ph[3:0]
   vcm ◄── CMBUF (VDD/4) ◄──────┘   PREDRV ◄── PHASEGEN ◄── clk4, rst_n, en
   ibias ── switch ── bias of CMBUF and OUTBUF       en
```

Each coil leg runs through its half of the trim array to a switch node (a or b). Four capacitors take turns on the nodes: in phase k, capacitor k sits on a and capacitor k+2 on b, so every capacitor charges from one leg and gives its charge to the other half a period later. Near f0 the response is G0/(1 + j2π(f − f0)RC), with G0 = 8/π² (−1.82 dB), R the loop resistance 2·(Rleg + Rsw) and C one capacitor, so the −3 dB bandwidth is 1/(πRC). The charge that the switch-node capacitance Cp carries from one capacitor to the next widens the band by 1 + 2·R·Cp·f0 and moves the centre slightly down. PMOS source followers, each with its body on its source, read a and b into the next stage.

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | in | coil legs, 100 mVpp differential, common mode from vcm |
| outp, outn | out | buffered filter outputs, about 0.3 V plus one PMOS VSG, for 1 pF each |
| vcm | out | common mode for the coil's centre tap, VDD/4 |
| clk4 | in | clock at 4·f0, 4 to 20 MHz, CMOS levels |
| rst_n | in | asynchronous reset, active low, which opens every switch |
| en | in | enable, active high; low puts the macro in standby and overrides rst_n |
| trim4 to trim0 | in | static bandwidth code, 0 is the widest band |
| ibias | in | 10 uA drawn out of the pin by the chip's bias generator, cut off inside the macro in standby |
| vdd, vss | supply | 1.08 to 1.32 V |

The place of each pin on the macro's edge is under Layout.

## Operation

After power-up, hold rst_n low until vdd and ibias are settled and clk4 runs, then release it. The phase generator starts with phase 0 at the first rising clk4 edge after release, and each phase is high for one clk4 period in the order 0, 1, 2, 3. From any state the ring returns to exactly one phase within one period, so a runt clock edge cannot leave two switches on one node for long. Phase edges are separated at the switch gates by a break-before-make gap of at least 100 ps.

The capacitors charge to the common mode through the legs when reset is released. On the macro's extraction at slow_cold, the output tone is within 0.1 dB of its final value 18.75 us after the end of a 10 us supply ramp (doc/records.md, power-up).

### Standby

en low puts the macro in standby, whatever rst_n is. The kit's clock gate (sg13g2_slgcp_1) stops clk4 at the phase generator's input and the ring is cleared, so every switch opens and each capacitor keeps its charge. Inside CMBUF a switch opens the path from the ibias pin to the internal bias line, which is then pulled to vdd, so no PMOS current source conducts and the chip's sink draws nothing through the macro. A switch at the foot of the VDD/4 divider opens it, and both outputs are pulled to vss, where the followers stay off. vcm and the coil's centre tap float. With the 10 uA sink still on ibias the macro then draws 0.33 uA at typ with clk4 at 20 MHz, most of it in the clock gate's own clock inverters, and 6 nA with clk4 stopped. Leakage peaks on the fast corner at 105 C, where the figures are 0.88 and 0.47 uA.

After en rises, the ring starts with phase 0 at the first clk4 edge that passes the gate, so a release close to a clock edge delays the start by at most one cycle. The output tone is back within 0.1 dB of its final amplitude 1.25 us after en rises from 10 us of standby only when en rises in step with the ring's rhythm before standby, because the ring restarts at phase 0. Otherwise the held charges meet the wrong phases, and the tone dips and settles again over several envelope time constants. After a standby long enough to discharge the capacitors and vcm, the tone is back within 0.1 dB after 18.75 us (whole filter at slow_cold, rows wakeup_held and wakeup).

The trim code must be held static. Code 0 bypasses every unit segment (the lowest R and the widest band), and each code step adds about 638 Ω to each leg (Ru) on top of R0 = 26.35 kΩ at typical, about 2.5% of bandwidth per step at the lowest codes.

## Electrical characteristics

At f0 = 4 MHz with a 100 mVpp differential input and 1 pF on each output, over the corners typ (tt, 1.2 V, 27 C), slow_cold (ss with high R and C, 1.08 V, −40 C), slow_hot (the same at 105 C) and fast_cold (ff with low R and C, 1.32 V, −40 C), with the code from the production trim at 27 C and 1.2 V. Least is the smallest value over the corners and worst the one nearest its limit. Every figure is from the `signoff run` of every configuration in the clean-clone CI run of commit b1cbc4e on 2026-12-24, except the noise (the noise bench, 2026-12-23) and the characteristics below. "Macro" figures come from the macro's own extraction with every block in transistors, the phase generator included. The other transistor figures take each leaf from its own extraction, joined by the top level with the wiring from the macro's extraction, and model figures take their parameters from block runs on the same netlists.

| Parameter | Condition | Limit | Least | Typical | Worst | From |
|---|---|---|---|---|---|---|
| Gain at f0, inp − inn to outp − outn | | ≥ −3.5 dB | −2.38 dB | −2.33 dB | −2.38 dB (fast_cold) | macro |
| Rejection at f0 − 1 MHz | | ≥ 24 dB | 28.9 dB | 29.1 dB | 28.9 dB (slow_cold) | macro |
| Rejection at f0 + 1 MHz | | ≥ 24 dB | 27.0 dB | 27.1 dB | 27.0 dB (fast_cold) | macro |
| Supply current, clock running | typ, clk4 at 16 MHz, 10 uA bias | ≤ 0.35 mA | | 0.080 mA | | macro |
| Standby current, clk4 at 20 MHz | en low, 10 uA sink on ibias | ≤ 1 uA (ours) | 0.29 uA | 0.33 uA | 0.41 uA (fast_cold), 0.88 uA (fast at 105 C) | macro |
| Standby current, clk4 stopped | en low, 10 uA sink on ibias | ≤ 1 uA (ours) | 0.7 nA | 5.8 nA | 12 nA (slow_hot), 0.47 uA (fast at 105 C) | macro |
| Wake-up, output tone within 0.1 dB of its final amplitude | slow_cold, after a standby that discharged the capacitors and vcm | ≤ 25 us (ours) | | | 18.75 us | transistors |
| Wake-up, the same | slow_cold, after 10 us of standby, en rising in step with the ring's rhythm before standby | ≤ 25 us (ours) | | | 1.25 us | transistors |
| Gain at f0 | 5 mismatch samples, slow_cold | ≥ −3.5 dB | −2.28 dB | | −2.28 dB | transistors |
| −3 dB bandwidth after trim | code held, −40 to 105 C, 1.08 to 1.32 V | 72 to 88 kHz | 78.5 kHz | 80.2 to 80.5 kHz (27 C) | 78.5 kHz (ss, 105 C, 1.08 V) | model |
| Bandwidth at code 0 | 27 C, 1.2 V | ≥ 80 kHz | 83.6 kHz | 100.7 kHz | 83.6 kHz (ss) | model |
| Bandwidth at code 31 | 27 C, 1.2 V | ≤ 80 kHz | 49.3 kHz | 59.0 kHz | 71.9 kHz (ff) | model |
| Largest bandwidth step between codes | 27 C, 1.2 V | ≤ 5% | 2.37% | 2.43% | 2.71% (ff) | model |
| Image rejection, output at f0 + 20 kHz over f0 − 20 kHz, input at f0 + 20 kHz | after trim, 10 mismatch samples, slow_cold | ≥ 40 dB | 68.1 dB | | 68.1 dB | model; transistor samples scatter about it by up to 9.4 dB (records, Image on transistors against the model) |
| Bandwidth on transistors at the trimmed code | typ | 72 to 88 kHz | | 80.3 kHz | | transistors |
| Deviation from G0/(1 + s + j(s + 2π(f − f0)RC)), s = 2·R·Cp·f0, within ±80 kHz | typ | ≤ 0.5 dB | | 0.18 dB | | transistors |
| vcm against VDD/4 | 1 pF load | ±15 mV | 0.72 mV | 2.65 mV | 6.22 mV (slow_cold) | transistors |
| Phase margin of the vcm buffer | 1 pF, and the coil with the trimmed legs | ≥ 60° | 74.8° | 76.3° | 74.8° (fast_cold) | transistors |
| Switch-node capacitance Cp | every switch open | ≤ 150 fF | 97.8 fF | 97.8 fF | 98.6 fF (slow_cold) | transistors |
| Break-before-make gap at the switch gates | | ≥ 100 ps | 190.9 ps | 310.9 ps | 190.9 ps (fast_cold) | transistors |
| In-band noise density at outp − outn | | | 28.6 nV/√Hz | 34.1 nV/√Hz | 40.1 nV/√Hz (slow_hot) | estimate, see Noise |

The macro's figures agree with those of the leaves run one by one in the same CI run within 0.01 dB at every corner:

| Corner | Code | Gain at f0, macro | Gain at f0, leaves | Rejection at f0 − 1 MHz, macro and leaves | Rejection at f0 + 1 MHz, macro and leaves | Supply current, macro |
|---|---|---|---|---|---|---|
| typ | 11 | −2.329 dB | −2.337 dB | 29.06 and 29.05 dB | 27.06 and 27.05 dB | 0.080 mA |
| slow_cold | 2 | −2.265 dB | −2.276 dB | 28.91 and 28.91 dB | 27.03 and 27.02 dB | 0.077 mA |
| slow_hot | 2 | −2.280 dB | −2.288 dB | 29.11 and 29.12 dB | 27.24 and 27.23 dB | 0.078 mA |
| fast_cold | 23 | −2.381 dB | −2.389 dB | 29.02 and 29.01 dB | 26.99 and 26.98 dB | 0.083 mA |

The macro's supply current holds the phase generator as its routed standard cells in transistors. The leaves' idd bench, with the phase generator as Yosys maps it at typical (without the routed block's port buffers), reads 0.079 mA, 1.3 uA less.

With the code held from 27 C and 1.2 V the band stays between 78.5 and 81.2 kHz over supply, temperature and process on the model, inside the ±5% of the stretch goal as well. The trim range covers every process corner, and the codes chosen are 2, 11 and 23 at slow, typical and fast. With 10 ps of overlap at one phase boundary the image rejection would fall to 40.7 dB, so the gap must never close (see the clock under Connecting the macro).

### Characteristics

Figures beyond the specification's rows, on the whole filter with every leaf extracted at the production trim's code, from the characteristics records of 2026-12-24 on commit d6927b1 (doc/records.md, Characteristics). Worst is over the corners that were run.

| Characteristic | Condition | Typical | Worst | Run |
|---|---|---|---|---|
| Third-order intermodulation at f0 ± 30 kHz | two tones at f0 ± 10 kHz, 100 mVpp each | −67.2 dBc | −65.2 dBc (slow_cold; typ and slow_cold run) | linearity |
| Input third-order intercept, each tone | the same | 4.79 Vpp | 4.26 Vpp (slow_cold) | linearity |
| Input at 1 dB compression | one tone at f0 | 2.85 Vpp | 1.95 Vpp (slow_cold; typ and slow_cold run) | compression |
| Output at 1 dB compression | the same | 1.94 Vpp | 1.34 Vpp (slow_cold) | compression |
| Supply rejection at f0, differential | 10 mV peak on vdd, against the gain from the input | 77.7 dB | 76.7 dB (fast_cold) | supply_spurs |
| Common-mode output from vdd at f0 | 10 mV peak on vdd | 124 uV | 163 uV (slow_hot) | supply_spurs |
| Clock spur at 4·f0, common mode | no input | 639 uV | 1032 uV (slow_cold) | supply_spurs |
| Clock spur at 4·f0, differential | no input | 2.5 uV | 4.6 uV (slow_cold) | supply_spurs |
| Clock spur at 2·f0, differential and common mode | no input | 17 and 42 uV | 28 and 71 uV (slow_cold) | supply_spurs |
| Spur at f0, differential | no input | 97 uV | 115 uV (fast_cold) | supply_spurs |
| Gain at f0 with 0.5, 1 and 2 pF on each output | | −2.28, −2.30 and −2.40 dB | −2.42 dB at 2 pF (fast_cold) | load |
| −3 dB bandwidth with 0.5, 1 and 2 pF on each output | | 80.29, 80.28 and 80.27 kHz | 78.12 kHz at 2 pF (slow_hot) | load |

Spurs are peak amplitudes at the outputs. The common mode at 4·f0 is the largest of them, 36 dB below the 38 mV peak of the wanted tone at typ, so the next stage should reject common mode at 16 MHz.

### Bandwidth against f0

The trim holds the band at 4 MHz. Away from it the charge sharing changes with f0, and the band follows the table below with the code trimmed at 4 MHz (tuning bench, transistors, every leaf extracted, the same CI run). The gain at f0 stays between −2.02 and −2.46 dB over the range.

| Corner | Code | Band at f0 = 1 MHz | Band at f0 = 5 MHz | Gain at 1 MHz | Gain at 5 MHz |
|---|---|---|---|---|---|
| typ | 11 | 78.2 kHz | 80.9 kHz | −2.02 dB | −2.41 dB |
| slow_cold | 2 | 78.3 kHz | 80.1 kHz | −2.04 dB | −2.31 dB |
| slow_hot | 2 | 76.6 kHz | 78.5 kHz | −2.03 dB | −2.34 dB |
| fast_cold | 23 | 78.5 kHz | 81.6 kHz | −2.03 dB | −2.46 dB |

## Curves

The curves are drawn by `make plots` at typ (model_trim at every corner for the last one), last run on 2026-12-23 with every leaf drawn and extracted and the wiring from the macro's extraction.

![Response near f0, model curve with the transistor points](punctra_response.png)

The response near f0 at the trimmed code: the model's curve and the seven tones of the transistor response bench, read at the switch nodes.

![Wideband response of the model](punctra_wideband.png)

The model's response from 100 kHz to 20 MHz. The filter passes again at 3·f0 (about −21 dB), and far from f0 the response rests on the floor that the switch resistance sets, Rsw/(Rsw + Rleg) per leg (about −53 dB).

![Trimmed bandwidth against temperature and supply](punctra_bandwidth.png)

The bandwidth after trim at 27 C and 1.2 V, with the code held, against temperature at 1.08 V and 1.32 V for each process corner (model).

## Production trim

The bandwidth is trimmed once per part at 27 C and 1.2 V with f0 = 4 MHz (clk4 at 16 MHz), and the code is then held over supply and temperature.

1. Apply two tones at the coil pins, 50 mVpp differential each, at f0 and f0 + 40 kHz. Both lie on a 40 kHz grid, so one window of 25 us holds whole periods of each.
2. For a code under test, set trim[4:0], wait at least 8 us (two envelope time constants), and read both tones at outp − outn over 25 us by a single-bin DFT. The ratio is the level at f0 + 40 kHz less the level at f0, in dB.
3. Binary-search the code: the ratio falls as the code rises. Keep the largest code whose ratio is at or above the target and the smallest code below it.
4. Of those two codes, keep the one whose ratio is nearer the target, the lower code on a tie, and write it to the part.

The target is −3.1157 dB, the ratio of a response exactly 80 kHz wide on the model at typical with every leaf drawn, the enable devices in place and the wiring from the macro's extraction (`make trim-target`, 2026-12-24). A search takes five or six codes. A ratio that does not fall with the code points to a stuck or swapped trim bit and fails the part. On the transistors at typical the model's code 11 is the nearest of it and its two neighbours, with a band of 80.2 kHz (trim_check in the same CI run). The whole search on the macro's extraction with every block in transistors, the phase generator included, also keeps code 11 at typical: its ratio is −3.1078 dB, 0.008 dB above the target, and the band is 80.31 kHz from the two ratios and 80.36 kHz from a fit of six tones (`make trim-transistors`, 2026-12-24, doc/records.md).

## Noise

ngspice has no periodic noise analysis, so the in-band noise is an estimate. The running filter passes the thermal noise of its loop resistance like the signal, so at the switch nodes the in-band density is about 4kT·R·G0 for the loop resistance R = 2·(Rleg + Rsw). The noise bench takes Rleg and Rsw from the same netlist at code 14 (R = 70.4 kΩ at typ), which gives 29.4 nV/√Hz differential at outp − outn after the followers' gain. The followers add their own 17.3 nV/√Hz, read by .noise with the filter frozen in phase 0 (capacitor 0 on a, capacitor 2 on b). The sum is the datasheet's in-band density.

| Corner | Loop resistance | Loop, 4kT·R·G0 | Followers (frozen .noise at f0) | In-band density at outp − outn |
|---|---|---|---|---|
| typ | 70.4 kΩ | 29.4 nV/√Hz | 17.3 nV/√Hz | 34.1 nV/√Hz |
| slow_cold | 76.9 kΩ | 27.0 nV/√Hz | 14.4 nV/√Hz | 30.6 nV/√Hz |
| slow_hot | 78.4 kΩ | 34.1 nV/√Hz | 21.1 nV/√Hz | 40.1 nV/√Hz |
| fast_cold | 63.2 kΩ | 24.9 nV/√Hz | 14.1 nV/√Hz | 28.6 nV/√Hz |

The figures are from `signoff sim signoff/punctra.toml noise --corner typ,slow_cold,slow_hot,fast_cold --samples 0` on 2026-12-23, with every leaf drawn and extracted and the wiring from the macro's extraction. They read the same to 0.1 nV/√Hz as with the earlier wiring estimate, because the bench holds code 14 and the frozen node is dominated by the held capacitor. Note that the frozen run alone sees only the followers at f0, because the held 60 pF capacitor (0.66 kΩ at 4 MHz) shorts the leg's noise there. Over the noise bandwidth of the 80 kHz band (126 kHz) the in-band density gives about 12 uVrms differential at typ. The loop's part alone is 10.4 uVrms, as kT/Ĉ of both sides together gives with Ĉ = 1.234·C (7.4 uVrms on each). From 1 kHz to 1 MHz the frozen run integrates 37.6 uVrms, where the leg's kT/C noise sits together with the followers' flicker noise, and up to 200 MHz the followers bring the total to 132 uVrms, so the next stage should limit its own bandwidth. The kit's rppd makes thermal noise in .noise (design notes, Noise of rppd).

## Connecting the macro

- Coil: connect the two ends of the receive coil to inp and inn and its centre tap to vcm. The specified input is 100 mVpp differential. The coil model of the benches has 15 Ω and 10 pF on each half.
- vcm: VDD/4 from the macro's own buffer, stable with the coil's common-mode capacitance and with 1 pF alone.
- Clock: clk4 at four times the wanted centre, 4 to 20 MHz, CMOS levels with edges of a few hundred picoseconds. The benches drive it through 50 Ω with 200 ps edges. The macro's break-before-make gap comes from its own drivers, so the clock's duty cycle does not matter.
- Reset: rst_n low opens every switch. Release it once clk4 runs.
- Enable: en high for operation. It may be tied to vdd where standby is not used, and rst_n then works as before.
- Bias: 10 uA drawn out of ibias by the chip's bias generator. The pin sits about one PMOS VSG below vdd. In standby the macro opens the pin, and the generator's sink should tolerate a pin that falls to vss.
- Trim: trim[4:0] static, from the part's trim register.
- Outputs: outp and outn are source followers for about 1 pF each, at about 0.3 V plus one PMOS VSG.

## Layout

The macro is one layout of 640 x 474 um (303,360 um²), drawn by layout/punctra.tcl (`make layout`) from the five drawn leaves and the phase generator's block as the stock flow routed it. The core fills the east of the macro, and the other blocks stand in a column west of it: the trim array on the core's axis, so that a and b run 24 um to the core, the two followers mirrored about the axis beside them, the four drivers in a staircase below that gives each phd line the same 68.1 um, the phase generator's block below the drivers and the common-mode buffer above the trim array. vdd and vss run as a ring, vss inside, on TopMetal1 up the sides and TopMetal2 across. Every pin is on the west edge, and everything else on each metal lies under an obstruction of the LEF view (build/layout/punctra.lef). The macro passes the kit's DRC deck, LVS against the hand-written top level with every leaf's schematic and the phase generator's routed netlist, and signoff's check of the LEF view (`signoff run signoff/punctra_macro.toml` in the CI run above).

| Pin | Side | Centre from the lower-left corner | Metal | Width |
|---|---|---|---|---|
| en | west | y = 78.98 um | Metal3 | 0.3 um |
| rst_n | west | y = 89.06 um | Metal3 | 0.3 um |
| clk4 | west | y = 99.14 um | Metal3 | 0.3 um |
| outn | west | y = 197.00 um | Metal3 | 0.3 um |
| inp | west | y = 225.50 um | Metal3 | 0.3 um |
| inn | west | y = 226.14 um | Metal3 | 0.3 um |
| vdd | west | y = 237.00 um (the ring's outer side) | TopMetal1 | 20 um of a 5 um wide ring |
| trim0 | west | y = 245.00 um | Metal3 | 0.3 um |
| trim1 | west | y = 247.50 um | Metal3 | 0.3 um |
| trim2 | west | y = 250.00 um | Metal3 | 0.3 um |
| trim3 | west | y = 252.50 um | Metal3 | 0.3 um |
| trim4 | west | y = 255.00 um | Metal3 | 0.3 um |
| outp | west | y = 263.50 um | Metal3 | 0.3 um |
| vcm | west | y = 266.50 um | Metal3 | 2.3 um |
| ibias | west | y = 355.00 um | Metal3 | 0.3 um |
| vss | west | y = 389.50 um | TopMetal2 | 5 um |

The vcm pin joins the buffer's output line and its sense line, so the buffer holds VDD/4 at the pin. The core's MIM is 160,000 um², 53% of the macro. That is 92% of the kit's recommended total MIM area of 174,800 um² for a whole chip (rule MIM.gR), which leaves about 14,800 um² (about 22 pF) of cap_cmim for the rest of the chip.

![Macro layout with its pins](punctra_layout.png)

Each leaf is also checked alone with the kit's DRC deck, LVS and extraction (`signoff run signoff/punctra_CELL.toml`, SIGNOFF PASS for each in the same CI run). The areas are those of LVS's cell boxes.

| Block | Instances | Area of one | Matching and placement |
|---|---|---|---|
| punctra_core | 1 | 202,470 um² | 8 x 8 common-centroid array of 50 um cap_cmim units, switches and final drivers in the central channel |
| punctra_rtrim | 1 | 3,772 um² | both legs' unit segments interdigitated in one rppd array with each bit spread about its centre, a dummy at each end, paired bypass switches on one gate line |
| punctra_cmbuf | 1 | 2,594 um² | input pair as a common-centroid 8-finger device (A A B B B B A A), mirror side by side, tail and bias diode from one row of equal units, divider units interdigitated with dummies |
| punctra_outbuf | 2 | 194.6 um² | follower in its own n-well tied to its source, current source in a second well, pull-down and its inverter in a strip east of them |
| punctra_predrv | 4 | 29.6 um² | three inverters in a row, vdd and vss rails along the long edges |
| punctra_phasegen | 1 | 16,900 um² | the stock flow's block of 130 x 130 um on sg13g2_stdcell, phase pins on its north edge and clock, reset and enable on its west edge |

The macro's own extraction gives the wiring between the blocks, and spice/punctra_wires.spice holds it for the runs that take the leaves one by one: 2.3 fF on a, 2.2 fF on b and 0.4 fF between them, 8 to 12 fF on the phd lines, 6 to 15 fF on the ph lines (most of it inside the phase generator's block) and 14 to 15 fF on the outputs (`make wires`).

![Core layout](punctra_core_layout.png)

![Trim array](punctra_rtrim_layout.png)

![Common-mode buffer](punctra_cmbuf_layout.png) ![Output follower](punctra_outbuf_layout.png) ![Phase driver](punctra_predrv_layout.png)

The pictures are drawn by `make layout-png`.

## Views

`make views` collects the macro's views in build/views: the GDS (punctra.gds), the LEF view (punctra.lef), the extracted netlist with one device per transistor (punctra_extracted.spice), the schematic netlist with every leaf and the phase generator's routed netlist on the kit's sg13g2_stdcell subcircuits (punctra_schematic.spice), and a black box for the chip's Verilog with the LEF view's pin names (punctra.sv). The DRC, LVS and LEF reports of the last sign-off are in build/signoff/punctra_macro/report.json after `signoff run signoff/punctra_macro.toml`.
