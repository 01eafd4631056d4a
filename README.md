# Punctra

Punctra is a clock-tuned, differential 4-path switched-RC bandpass filter macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, −40 to 105 C). It takes the excitation carrier of an inductive position sensor out of the receive coil's signal ahead of the demodulator. The centre f0 = 4 MHz follows a clock at 4·f0 from the chip (f0 from 1 to 5 MHz), and the 80 kHz bandwidth is set by R and C, with a 5-bit production trim of R.

Each leg of the coil runs through its half of the trim array to a switch node (a or b). Four 60 pF capacitors take turns on the nodes: in phase k, capacitor k sits on a and capacitor k+2 on b, so every capacitor charges from one leg and gives its charge to the other half a period later. Near f0 the filter follows G0/(1 + j2π(f − f0)RC) with G0 = 8/π² and R the loop resistance 2·(Rleg + Rsw). PMOS followers read a and b into 1 pF each.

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

## Results

From the `signoff run signoff/punctra.toml` inside `.ci/run` on a clean clone, 2026-12-22, on the schematics (transistors, with estimated wire loads), worst over the corners typ, slow_cold, slow_hot and fast_cold. The core was drawn after that run, and the whole filter still runs on the schematics.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Gain at f0 at the outputs | ≥ −3.5 dB | −2.25 dB | fast_cold |
| Rejection at f0 − 1 MHz | ≥ 24 dB | 28.8 dB | slow_cold |
| Rejection at f0 + 1 MHz | ≥ 24 dB | 27.0 dB | slow_cold |
| Gain at f0, 5 mismatch samples | ≥ −3.5 dB | −2.18 dB | slow_cold |
| Rejection at f0 + 1 MHz, 5 mismatch samples | ≥ 24 dB | 26.9 dB | slow_cold |
| Supply current | ≤ 0.35 mA | 0.076 mA | typ |
| Response near f0 against the closed form | ≤ 0.5 dB | 0.13 dB | typ |
| CMBUF phase margin | ≥ 60° | 78.5° | slow_cold |
| Break-before-make gap at the switch gates | ≥ 100 ps | 228 ps | fast_cold |
| Switch resistance | ≤ 200 Ω | 143 Ω | slow_cold |

The trim codes chosen at 27 C and 1.2 V are 5, 14 and 27 at slow, typical and fast. The production trim run on the transistors at typical (`make trim-transistors`, recorded in doc/records.md) chose code 15 and measured a bandwidth of 78.35 kHz. The power-up run at slow_cold (`make powerup`, also recorded there) starts the filter from a supply ramp with its capacitors discharged. The rows of the real-number model and of the phase generator's flow are open, with every other open item, in signoff/pending.

## Getting started

On a machine with the tools below, this runs the whole filter at typical and prints its trim code, gain and rejection:

    make all && signoff sim signoff/punctra.toml filter_tone --corner typ --samples 0

This runs the Tcl tests of the measurement code and then `signoff run`, whole, on signoff/punctra.toml (the whole filter) and then on signoff/punctra_core.toml (the drawn core alone):

    make test

`.ci/run` does the same from a clean clone, prints the open items and the wall time, and ends with `N passed, N failed`.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 with libvvp and ivlng | every bench, with the phase generator's RTL in Icarus through d_cosim |
| Icarus Verilog 13 | the phase generator |
| xschem | netlists of the leaf cells, in batch mode |
| Tcl 8.6 with tcltest | benches, measurement code and its tests |
| IHP SG13G2 kit under $PDK_ROOT | models of sg13_lv devices, rppd and cap_cmim, device generators and DRC decks |
| Magic 8.3 | the core layout, from the kit's device generators |
| KLayout 0.30 | the picture of the core layout |

## Contents

| Path | Contents |
|---|---|
| xschem/ | leaf cells: punctra_rtrim, punctra_core, punctra_predrv, punctra_cmbuf, punctra_outbuf |
| layout/ | the Magic script that draws punctra_core (`make layout`) and the script of its picture (`make layout-png`) |
| spice/ | the top level punctra and the d_cosim wrapper of the phase generator |
| rtl/ | the phase generator |
| benches/ | ngspice decks and the whole-filter benches in Tcl |
| tcl/punctra/ | measurement code: coherent DFT, closed form, trim search, loop margin, resonance fit, width from the two side ratios, settling times |
| tests/ | Tcl tests, the planted faults and the crossing configuration |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | design notes, the design review, run times, records and the picture of the core layout |
