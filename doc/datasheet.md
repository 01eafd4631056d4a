# Punctra datasheet

Punctra is a clock-tuned, differential 4-path switched-RC bandpass filter macro for IHP SG13G2 (sg13_lv devices). It takes the excitation carrier of an inductive position sensor out of the receive coil's signal ahead of the demodulator. The centre f0 follows a clock at 4·f0 from 1 to 5 MHz, and the bandwidth of 80 kHz at f0 = 4 MHz is set by a 5-bit trim of the leg resistance, written once in production test. The macro runs from 1.08 to 1.32 V over −40 to 105 C.

```
              coil, centre tap on vcm
   inp ──┬── RTRIM leg ──── a ──┬──────────────── OUTBUF ── outp
         │                      │   CORE: 4 x 60 pF,
   inn ──┴── RTRIM leg ──── b ──┼── 8 NMOS switches, ─── OUTBUF ── outn
             trim[4:0]          │   final drivers
                                │        ▲ ph[3:0]
   vcm ◄── CMBUF (VDD/4) ◄──────┘   PREDRV ◄── PHASEGEN ◄── clk4, rst_n
   ibias ── bias of CMBUF and OUTBUF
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
| trim[4:0] | in | static bandwidth code, 0 is the widest band |
| ibias | in | 10 uA drawn out of the pin by the chip's bias generator |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operation

After power-up, hold rst_n low until vdd and ibias are settled and clk4 runs, then release it. The phase generator starts with phase 0 at the first rising clk4 edge after release, and each phase is high for one clk4 period in the order 0, 1, 2, 3. From any state the ring returns to exactly one phase within one period, so a runt clock edge cannot leave two switches on one node for long. Phase edges are separated at the switch gates by a break-before-make gap of at least 100 ps.

The capacitors charge to the common mode through the legs when reset is released. On the drawn core at slow_cold, the output tone is within 0.1 dB of its final value 19 us after the end of a 10 us supply ramp (doc/records.md, power-up).

The trim code must be held static. Code 0 bypasses every unit segment (the lowest R and the widest band), and each code step adds about 638 Ω to each leg (Ru) on top of R0 = 26.35 kΩ at typical, about 2.5% of bandwidth per step at the lowest codes.

## Electrical characteristics

At f0 = 4 MHz with a 100 mVpp differential input and 1 pF on each output, over the corners typ (tt, 1.2 V, 27 C), slow_cold (ss with high R and C, 1.08 V, −40 C), slow_hot (the same at 105 C) and fast_cold (ff with low R and C, 1.32 V, −40 C), with the code from the production trim at 27 C and 1.2 V. Least is the smallest value over the corners and worst the one nearest its limit. Every figure is from the `signoff run` of every configuration in the clean-clone CI run of commit 4dd1eb9 on 2026-12-23, except the noise (the noise bench, same day). Transistor figures hold every leaf as its extraction, with the wiring between the leaves estimated, and model figures take their parameters from block runs on the same netlists.

| Parameter | Condition | Limit | Least | Typical | Worst | From |
|---|---|---|---|---|---|---|
| Gain at f0, inp − inn to outp − outn | | ≥ −3.5 dB | −2.63 dB | −2.56 dB | −2.63 dB (fast_cold) | transistors |
| Gain at f0 | 5 mismatch samples, slow_cold | ≥ −3.5 dB | −2.48 dB | | −2.48 dB | transistors |
| Rejection at f0 − 1 MHz | | ≥ 24 dB | 28.9 dB | 29.0 dB | 28.9 dB (slow_cold) | transistors |
| Rejection at f0 + 1 MHz | | ≥ 24 dB | 26.9 dB | 27.0 dB | 26.9 dB (fast_cold) | transistors |
| −3 dB bandwidth after trim | code held, −40 to 105 C, 1.08 to 1.32 V | 72 to 88 kHz | 78.6 kHz | 80.6 kHz | 78.6 kHz (ss, 105 C, 1.08 V) | model |
| Bandwidth at code 0 | 27 C, 1.2 V | ≥ 80 kHz | 85.3 kHz | 102.5 kHz | 85.3 kHz (ss) | model |
| Bandwidth at code 31 | 27 C, 1.2 V | ≤ 80 kHz | 51.0 kHz | 60.8 kHz | 74.0 kHz (ff) | model |
| Largest bandwidth step between codes | 27 C, 1.2 V | ≤ 5% | 2.32% | 2.37% | 2.65% (ff) | model |
| Image rejection, output at f0 + 20 kHz over f0 − 20 kHz, input at f0 + 20 kHz | after trim, 10 mismatch samples, slow_cold | ≥ 40 dB | 59.8 dB | | 59.8 dB | model |
| Bandwidth on transistors at the trimmed code | typ | 72 to 88 kHz | | 80.6 kHz | | transistors |
| Deviation from G0/(1 + j2π(f − f0)RC) within ±80 kHz | typ | ≤ 0.5 dB | | 0.18 dB | | transistors |
| Supply current, clock running | typ | ≤ 0.35 mA | | 0.078 mA | | transistors, phase generator on standard cells |
| vcm against VDD/4 | 1 pF load | ±15 mV | 0.48 mV | 2.41 mV | 5.98 mV (slow_cold) | transistors |
| Phase margin of the vcm buffer | 1 pF, and the coil with the trimmed legs | ≥ 60° | 74.8° | 76.3° | 74.8° (fast_cold) | transistors |
| Switch-node capacitance Cp | every switch open | ≤ 150 fF | 144.1 fF | 144.1 fF | 144.9 fF (slow_cold) | transistors |
| Break-before-make gap at the switch gates | | ≥ 100 ps | 208.2 ps | 341.0 ps | 208.2 ps (fast_cold) | transistors |
| In-band noise density at outp − outn | | | 28.6 nV/√Hz | 34.1 nV/√Hz | 40.1 nV/√Hz (slow_hot) | estimate, see Noise |

With the code held from 27 C and 1.2 V the band stays between 78.6 and 81.4 kHz over supply, temperature and process on the model, inside the ±5% of the stretch goal as well. The trim range covers every process corner, and the codes chosen are 3, 12 and 24 at slow, typical and fast. With 10 ps of overlap at one phase boundary the image rejection would fall to 41.9 dB, so the gap must never close (see the clock under Connecting the macro).

### Bandwidth against f0

The trim holds the band at 4 MHz. Away from it the charge sharing changes with f0, and the band follows the table below with the code trimmed at 4 MHz (tuning bench, transistors, every leaf extracted, the same CI run as the design notes' table of the tuning range). The gain at f0 stays between −2.08 and −2.77 dB over the range.

| Corner | Code | Band at f0 = 1 MHz | Band at f0 = 5 MHz | Gain at 1 MHz | Gain at 5 MHz |
|---|---|---|---|---|---|
| typ | 12 | 77.1 kHz | 81.6 kHz | −2.08 dB | −2.68 dB |
| slow_cold | 3 | 77.1 kHz | 80.7 kHz | −2.09 dB | −2.56 dB |
| slow_hot | 3 | 75.5 kHz | 79.1 kHz | −2.08 dB | −2.59 dB |
| fast_cold | 24 | 77.6 kHz | 82.8 kHz | −2.09 dB | −2.77 dB |

## Curves

The curves are drawn by `make plots` at typ (model_trim at every corner for the last one), last run on 2026-12-23 with every leaf drawn and extracted.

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

The target is −3.2086 dB, the ratio of a response exactly 80 kHz wide on the model at typical with every leaf drawn (`make trim-target`, 2026-12-23). A search takes five or six codes. A ratio that does not fall with the code points to a stuck or swapped trim bit and fails the part. On the transistors at typical the model's code 12 is the nearest of it and its two neighbours, with a band of 80.6 kHz (trim_check in the same CI run). The full search on the transistors (make trim-transistors, doc/records.md) was last run on the drawn core alone, with the earlier target, and chose code 12 too.

## Noise

ngspice has no periodic noise analysis, so the in-band noise is an estimate. The running filter passes the thermal noise of its loop resistance like the signal, so at the switch nodes the in-band density is about 4kT·R·G0 for the loop resistance R = 2·(Rleg + Rsw). The noise bench takes Rleg and Rsw from the same netlist at code 14 (R = 70.4 kΩ at typ), which gives 29.4 nV/√Hz differential at outp − outn after the followers' gain. The followers add their own 17.3 nV/√Hz, read by .noise with the filter frozen in phase 0 (capacitor 0 on a, capacitor 2 on b). The sum is the datasheet's in-band density.

| Corner | Loop resistance | Loop, 4kT·R·G0 | Followers (frozen .noise at f0) | In-band density at outp − outn |
|---|---|---|---|---|
| typ | 70.4 kΩ | 29.4 nV/√Hz | 17.3 nV/√Hz | 34.1 nV/√Hz |
| slow_cold | 76.9 kΩ | 27.0 nV/√Hz | 14.4 nV/√Hz | 30.6 nV/√Hz |
| slow_hot | 78.4 kΩ | 34.1 nV/√Hz | 21.1 nV/√Hz | 40.1 nV/√Hz |
| fast_cold | 63.2 kΩ | 24.9 nV/√Hz | 14.1 nV/√Hz | 28.6 nV/√Hz |

The figures are from `signoff sim signoff/punctra.toml noise --corner typ,slow_cold,slow_hot,fast_cold --samples 0` on 2026-12-23, with every leaf drawn and extracted. Note that the frozen run alone sees only the followers at f0, because the held 60 pF capacitor (0.66 kΩ at 4 MHz) shorts the leg's noise there. Over the noise bandwidth of the 80 kHz band (126 kHz) the in-band density gives about 12 uVrms differential at typ. The loop's part alone is 10.4 uVrms, as kT/Ĉ of both sides together gives with Ĉ = 1.234·C (7.4 uVrms on each). From 1 kHz to 1 MHz the frozen run integrates 37.6 uVrms, where the leg's kT/C noise sits together with the followers' flicker noise, and up to 200 MHz the followers bring the total to 132 uVrms, so the next stage should limit its own bandwidth. The kit's rppd makes thermal noise in .noise (design notes, Noise of rppd).

## Connecting the macro

- Coil: connect the two ends of the receive coil to inp and inn and its centre tap to vcm. The specified input is 100 mVpp differential. The coil model of the benches has 15 Ω and 10 pF on each half.
- vcm: VDD/4 from the macro's own buffer, stable with the coil's common-mode capacitance and with 1 pF alone.
- Clock: clk4 at four times the wanted centre, 4 to 20 MHz, CMOS levels with edges of a few hundred picoseconds. The benches drive it through 50 Ω with 200 ps edges. The macro's break-before-make gap comes from its own drivers, so the clock's duty cycle does not matter.
- Reset: rst_n low opens every switch. Release it once clk4 runs.
- Bias: 10 uA drawn out of ibias by the chip's bias generator. The pin sits about one PMOS VSG below vdd.
- Trim: trim[4:0] static, from the part's trim register.
- Outputs: outp and outn are source followers for about 1 pF each, at about 0.3 V plus one PMOS VSG.

## Layout

Every analog leaf is drawn from the kit's device generators by its own script and checked alone with the kit's DRC deck, LVS and extraction (`signoff run signoff/punctra_CELL.toml`, SIGNOFF PASS for each on 2026-12-23). The areas are those of LVS's cell boxes. The leaves are not yet assembled into one macro, so the top level still carries estimated wiring of 50 fF on a and b and 20 fF on each phase line.

| Leaf | Instances | Area of one | Matching and placement |
|---|---|---|---|
| punctra_core | 1 | 202,470 um² | 8 x 8 common-centroid array of 50 um cap_cmim units, switches and final drivers in the central channel |
| punctra_rtrim | 1 | 3,772 um² | both legs' unit segments interdigitated in one rppd array with each bit spread about its centre, a dummy at each end, paired bypass switches on one gate line |
| punctra_cmbuf | 1 | 2,594 um² | input pair as a common-centroid 8-finger device (A A B B B B A A), mirror side by side, tail and bias diode from one row of equal units, divider units interdigitated with dummies |
| punctra_outbuf | 2 | 130.4 um² | follower in its own n-well tied to its source, current source in a second well |
| punctra_predrv | 4 | 29.6 um² | three inverters in a row, vdd and vss rails along the long edges |

The leaves add up to 209,220 um², of which the core's MIM is 160,000 um², sixteen 50 um units for each capacitor. That is 92% of the kit's recommended total MIM area of 174,800 um² for a whole chip (rule MIM.gR), which leaves about 14,800 um² (about 22 pF) of cap_cmim for the rest of the chip.

![Core layout](punctra_core_layout.png)

![Trim array](punctra_rtrim_layout.png)

![Common-mode buffer](punctra_cmbuf_layout.png) ![Output follower](punctra_outbuf_layout.png) ![Phase driver](punctra_predrv_layout.png)

The pictures are drawn by `make layout-png`.
