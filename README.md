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

From the `signoff run` of both configurations inside `.ci/run` on a clean clone, 2026-12-23, worst over the corners typ, slow_cold, slow_hot and fast_cold. The core (switches, final drivers and the four capacitors) is drawn, and every bench that holds it simulates its extracted netlist (last column). The trim array, the drivers, the common-mode buffer and the followers are still schematics, with estimated wiring between them and the core. `signoff run signoff/punctra_core.toml` ends SIGNOFF PASS (DRC with the kit's deck, LVS, extraction, the core's own gain row and the planted layout fault). `signoff run signoff/punctra.toml` ends SIGNOFF OPEN, with the open items of signoff/pending.

| Figure | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Gain at f0 at the outputs | ≥ −3.5 dB | −2.62 dB | fast_cold | extracted core, other blocks schematics |
| Rejection at f0 − 1 MHz | ≥ 24 dB | 29.1 dB | slow_cold | extracted core, other blocks schematics |
| Rejection at f0 + 1 MHz | ≥ 24 dB | 27.2 dB | fast_cold | extracted core, other blocks schematics |
| Gain at f0, 5 mismatch samples | ≥ −3.5 dB | −2.49 dB | slow_cold | extracted core, other blocks schematics |
| Rejection at f0 − 1 MHz, 5 mismatch samples | ≥ 24 dB | 29.1 dB | slow_cold | extracted core, other blocks schematics |
| Rejection at f0 + 1 MHz, 5 mismatch samples | ≥ 24 dB | 27.2 dB | slow_cold | extracted core, other blocks schematics |
| Supply current | ≤ 0.35 mA | 0.076 mA | typ | extracted core, other blocks schematics |
| Response near f0 against the closed form | ≤ 0.5 dB | 0.16 dB | typ | extracted core, other blocks schematics |
| CMBUF phase margin | ≥ 60° | 78.5° | slow_cold | CMBUF schematic alone |
| Gain at f0 = 1 MHz, code trimmed at 4 MHz | ≥ −3.5 dB | −2.09 dB | slow_cold | extracted core, other blocks schematics |
| Gain at f0 = 5 MHz, code trimmed at 4 MHz | ≥ −3.5 dB | −2.75 dB | fast_cold | extracted core, other blocks schematics |
| Bandwidth at f0 = 1 MHz, code trimmed at 4 MHz | 72 to 88 kHz | 73.7 kHz | slow_hot | extracted core, other blocks schematics |
| Bandwidth at f0 = 5 MHz, code trimmed at 4 MHz | 72 to 88 kHz | 77.3 kHz | slow_hot | extracted core, other blocks schematics |
| Core alone, gain at f0 from two legs to a and b | ≥ −3.5 dB | −2.08 dB | fast_cold | extracted core alone |
| Switch-node capacitance Cp, with 50 fF of estimated wiring | ≤ 150 fF | 139.8 fF | slow_cold | extracted core, RTRIM and OUTBUF schematics |
| Spread of C between the four capacitors | ≤ 0.2% | 0.010% | fast_cold | extracted core alone |
| Switch resistance | ≤ 200 Ω | 143 Ω | slow_cold | extracted core alone |
| Break-before-make gap at the switch gates | ≥ 100 ps | 196 ps | fast_cold | extracted core, PREDRV schematic |
| Break-before-make gap, 5 mismatch samples | ≥ 100 ps | 191 ps | fast_cold | extracted core, PREDRV schematic |

Each capacitor is 60 pF, sixteen cap_cmim units of 50 um in an 8 x 8 common-centroid array (doc/punctra_core_layout.png). The core holds 160,000 um² of MIM, 92% of the kit's recommended total of 174,800 um² for a whole chip, and its area is 202,470 um². The trim codes chosen at 27 C and 1.2 V are 4, 14 and 26 at slow, typical and fast. The bandwidth rows of the tuning range come from the mean of the ratios at f0 ± 40 kHz (design notes, Tuning range).

Runs outside CI are recorded in doc/records.md. The power-up run at slow_cold (`make powerup`, drawn core) settles the output tone within 0.1 dB 19 us after the supply ramp, while vcm stays 6 mV above VDD/4, outside the 1% band of that record. The production trim on the transistors at typical (`make trim-transistors`) was last run on the first cut (C = 100 pF, schematics), where it chose code 15 and measured 78.35 kHz. The rows of the real-number model and of the phase generator's flow are open, with every other open item, in signoff/pending.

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
