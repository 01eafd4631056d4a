# Punctra

Punctra is a clock-tuned, differential 4-path switched-RC bandpass filter macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V, −40 to 105 C). It takes the excitation carrier of an inductive position sensor out of the receive coil's signal ahead of the demodulator. The centre f0 = 4 MHz follows a clock at 4·f0 from the chip (f0 from 1 to 5 MHz), and the 80 kHz bandwidth is set by R and C, with a 5-bit production trim of R.

Each leg of the coil runs through its half of the trim array to a switch node (a or b). Four 60 pF capacitors take turns on the nodes: in phase k, capacitor k sits on a and capacitor k+2 on b, so every capacitor charges from one leg and gives its charge to the other half a period later. Near f0 the filter follows G0/(1 + j2π(f − f0)RC) with G0 = 8/π² and R the loop resistance 2·(Rleg + Rsw). PMOS followers read a and b into 1 pF each.

```
 punctra: one layout of 640 x 474 um, matched and extracted whole (signoff/punctra_macro.toml)
 ┌──────────────────────────────────────────────────────────────────────┐
 │            coil, centre tap on vcm                                   │
 │ inp ──┬── RTRIM leg ──── a ──┬──────────────── OUTBUF ── outp        │
 │       │                      │   CORE: 4 x 60 pF,                    │
 │ inn ──┴── RTRIM leg ──── b ──┼── 8 NMOS switches, ─── OUTBUF ── outn │
 │           trim[4:0]          │   final drivers                       │
 │                              │        ▲ ph[3:0]                      │
 │ vcm ◄── CMBUF (VDD/4) ◄──────┘   PREDRV ◄── PHASEGEN ◄── clk4, rst_n │
 │ ibias ── switch ── bias of CMBUF and OUTBUF  (routed sg13g2_stdcell) │
 │ en ── clock gate, bias switch, divider foot, output pull-downs       │
 └──────────────────────────────────────────────────────────────────────┘
```

The whole diagram is one layout (layout/punctra.tcl): the five drawn leaves, the phase generator's block as the stock flow routed it, the wiring between them and a vdd and vss ring, with every pin on the west edge. It passes the kit's DRC deck and LVS as a whole, and its own extraction, with the phase generator in transistors, gives the macro's rows below. The same extraction gives the wiring between the leaves (spice/punctra_wires.spice, written by spice/wires.tcl), which every run that takes the leaves one by one now includes in place of the earlier estimate. `make views` puts the macro's GDS, LEF view, extracted and schematic netlists and a Verilog black box in build/views.

## Results

From the `signoff run` of every configuration inside `.ci/run` on a clean clone, 2026-12-24 (commit b1cbc4e, 255 passed, 0 failed, 3054 s of wall time beside the characteristics runs of make characteristics), worst over the corners typ, slow_cold, slow_hot and fast_cold. All seven configurations end SIGNOFF PASS: the macro (signoff/punctra_macro.toml, DRC, LVS, extraction, LEF and its rows), the whole filter run leaf by leaf (signoff/punctra.toml), and each drawn leaf alone. The Netlist column says where each figure comes from. "Whole macro" is the macro's own extraction with every block in transistors, the phase generator included. "Every leaf extracted" is each leaf's own extraction, joined by the top level with the wiring from the macro's extraction and the phase generator's RTL through d_cosim. Every extraction keeps one device per transistor with all of Magic's capacitance (`make extract`). The model takes its parameters from block runs on the leaves' extractions at the same corner and sample. signoff/pending holds no open item.

| Figure | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| Gain at f0 at the outputs | ≥ −3.5 dB | −2.38 dB | fast_cold | whole macro |
| Rejection at f0 − 1 MHz | ≥ 24 dB | 28.9 dB | slow_cold | whole macro |
| Rejection at f0 + 1 MHz | ≥ 24 dB | 27.0 dB | fast_cold | whole macro |
| Supply current, clk4 at 16 MHz | ≤ 0.35 mA | 0.080 mA | typ | whole macro |
| Standby current, en low, clk4 at 20 MHz, 10 uA sink on ibias | ≤ 1 uA (ours) | 0.41 uA | fast_cold | whole macro |
| Standby current, the same at 105 C | ≤ 1 uA (ours) | 0.88 uA | fast at 105 C | whole macro |
| Standby current, en low, clk4 stopped | ≤ 1 uA (ours) | 0.012 uA | slow_hot | whole macro |
| Standby current, the same at 105 C | ≤ 1 uA (ours) | 0.47 uA | fast at 105 C | whole macro |
| Gain at f0 at the outputs | ≥ −3.5 dB | −2.39 dB | fast_cold | every leaf extracted |
| Rejection at f0 − 1 MHz | ≥ 24 dB | 28.9 dB | slow_cold | every leaf extracted |
| Rejection at f0 + 1 MHz | ≥ 24 dB | 27.0 dB | fast_cold | every leaf extracted |
| Gain at f0, 5 mismatch samples | ≥ −3.5 dB | −2.28 dB | slow_cold | every leaf extracted |
| Rejection at f0 − 1 MHz, 5 mismatch samples | ≥ 24 dB | 28.9 dB | slow_cold | every leaf extracted |
| Rejection at f0 + 1 MHz, 5 mismatch samples | ≥ 24 dB | 27.0 dB | slow_cold | every leaf extracted |
| Supply current | ≤ 0.35 mA | 0.079 mA | typ | every leaf extracted, phase generator synthesised on standard cells |
| Standby current, clk4 at 20 MHz, and at 105 C | ≤ 1 uA (ours) | 0.30 and 0.75 uA | fast_cold, fast at 105 C | every leaf extracted, phase generator synthesised on standard cells |
| Standby current, clk4 stopped, and at 105 C | ≤ 1 uA (ours) | 0.011 and 0.43 uA | slow_hot, fast at 105 C | every leaf extracted, phase generator synthesised on standard cells |
| Wake-up, tone within 0.1 dB after en rises, from a discharged standby and from a held standby with en rising in step with the ring's rhythm before standby | ≤ 25 us (ours) | 18.75 and 1.25 us | slow_cold | every leaf extracted |
| Response near f0 against the closed form with the Cp term | ≤ 0.5 dB | 0.18 dB | typ | every leaf extracted |
| CMBUF phase margin with its real load | ≥ 60° | 74.8° | fast_cold | extracted CMBUF alone |
| Bandwidth after trim, code held over −40 to 105 C and 1.08 to 1.32 V | 72 to 88 kHz (stretch 76 to 84) | 78.5 to 81.2 kHz | slow at 105 C, 1.08 V; typ at −40 C, 1.32 V | model |
| Bandwidth at code 0, 27 C, 1.2 V | ≥ 80 kHz | 83.6 kHz | slow | model |
| Bandwidth at code 31, 27 C, 1.2 V | ≤ 80 kHz | 71.9 kHz | fast_cold | model |
| Largest bandwidth step between codes | ≤ 5% | 2.71% | fast_cold | model |
| Bandwidth trimmed with Cp 25 fF below or above its block run | 72 to 88 kHz | 79.1 and 81.5 kHz | slow_cold, fast_cold | model |
| Image rejection, 10 mismatch samples | ≥ 40 dB (stretch 50) | 68.1 dB | slow_cold | model |
| Model against transistors, ratio of f0 + 40 kHz to f0 | ≤ 0.4 dB | 0.028 dB | slow_cold | model, every leaf extracted |
| Model against transistors, mean of both side ratios | ≤ 0.05 dB | 0.020 dB | slow_hot | model, every leaf extracted |
| Model against transistors, gain at f0 | ≤ 0.1 dB | 0.027 dB | fast_cold | model, every leaf extracted |
| Model's trim code nearest on the transistors | code 11 | code 11 | typ | every leaf extracted |
| Bandwidth on the transistors at the model's code | 72 to 88 kHz | 80.3 kHz | typ | every leaf extracted |
| Gain at f0 = 1 MHz, code trimmed at 4 MHz | ≥ −3.5 dB | −2.04 dB | slow_cold | every leaf extracted |
| Gain at f0 = 5 MHz, code trimmed at 4 MHz | ≥ −3.5 dB | −2.46 dB | fast_cold | every leaf extracted |
| Bandwidth at f0 = 1 MHz, code trimmed at 4 MHz | 72 to 88 kHz | 76.6 kHz | slow_hot | every leaf extracted |
| Bandwidth at f0 = 5 MHz, code trimmed at 4 MHz | 72 to 88 kHz | 81.6 kHz | fast_cold | every leaf extracted |
| Core alone, gain at f0 from two legs to a and b | ≥ −3.5 dB | −2.08 dB | fast_cold | extracted core alone |
| Trim array alone, largest step of leg resistance | ≤ 5% | 2.85% | fast_cold | extracted trim array alone |
| Drivers alone, gap between phases at the switch gates | ≥ 0 ps (ours ≥ 100 ps) | 191 ps | fast_cold | extracted drivers and core |
| Follower alone, gain at 4 MHz into 1 pF | ≥ −0.6 dB | −0.20 dB | slow_hot | extracted follower alone |
| Switch-node capacitance Cp, wiring from the macro's extraction | ≤ 150 fF | 98.6 fF | slow_cold | every leaf extracted |
| Spread of C between the four capacitors | ≤ 0.2% | 0.013% | fast_cold | extracted core alone |
| Switch resistance | ≤ 200 Ω | 143 Ω | slow_cold | extracted core alone |
| Bypass switch resistance of the trim array | ≤ 123 Ω | 98.8 Ω | slow_cold | extracted trim array alone |
| Break-before-make gap at the switch gates, 5 mismatch samples | ≥ 100 ps | 186 ps | fast_cold | extracted drivers and core |
| Phase generator bench: failed checks, checked cycles | 0, ≥ 1000 | 0, 2655 | Icarus | RTL with the model, en driven against clk4 |
| Unknown outputs after reset and after en falls | 0 | 0 | Icarus | RTL |
| Router violations, setup and hold slack at slow and fast (20 MHz, 5% derate) | 0, ≥ 0 ns | 0; setup 39.6 ns, hold 0.216 ns | slow for setup, fast for hold | routed sg13g2_stdcell |
| Routed phase skew, fall of one phase after the next one rises | ≤ 47.7 ps | 33.2 ps | slow | routed sg13g2_stdcell |

The macro is 640 x 474 um (303,360 um²), of which the core's 160,000 um² of MIM is 53%, and that MIM is 92% of the kit's recommended total of 174,800 um² for a whole chip. The wiring between the leaves is small beside the estimate it replaced: 3.0 fF on a and 2.8 fF on b against 50 fF, so Cp is 98.6 fF against 144.9 fF with the estimate, and the trim target is −3.1157 dB, with codes 2, 11 and 23 at slow, typical and fast. The macro's figures agree with the leaf-by-leaf runs within 0.01 dB at every corner. The pictures of the macro and of every leaf are in doc/ (`make layout-png`). The datasheet is doc/datasheet.md.

Runs outside CI are recorded in doc/records.md, among them the characteristics that the datasheet tabulates, compression, supply rejection, clock spurs, two-tone intermodulation and output load (`make characteristics`), the production trim on the macro's extraction at typical (`make trim-transistors`), the power-up run on it at slow_cold (`make powerup`), the block benches at the crossings of the ranges (`make crossings`), the image against the model's own circuit with ideal switches (`make image-ideal`) and on the transistors (`make image-transistors`), the substitutions in the model's gap (`make substitutions`) and the datasheet's curves (`make plots`).

## Getting started

On a machine with the tools below, this runs the whole filter at typical and prints its trim code, gain and rejection:

    make all && signoff sim signoff/punctra.toml filter_tone --corner typ --samples 0

This runs the Tcl tests of the measurement code and then `signoff run`, whole, on signoff/punctra.toml (the whole filter), on the configuration of each drawn leaf and on the macro's (`make configs` lists them):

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
| Magic 8.3 | the layout of every leaf, from the kit's device generators, the macro's assembly and LEF view, and every extraction |
| KLayout 0.30 | the pictures of the layouts, and the phase generator's routed GDS copied for the macro |
| OpenROAD-flow-scripts in $FLOW_HOME, with Yosys and OpenROAD | the phase generator's stock flow on sg13g2_stdcell, for its bench and its block in the macro (`make phasegen-block`) |
| Yosys with read_slang | the phase generator mapped onto sg13g2_stdcell for the supply-current bench |
| gnuplot 6 | the datasheet's curves (`make plots`, outside CI) |

## Contents

| Path | Contents |
|---|---|
| xschem/ | leaf cells: punctra_rtrim, punctra_core, punctra_predrv, punctra_cmbuf, punctra_outbuf |
| layout/ | one Magic script for each leaf and the macro's script layout/punctra.tcl, which also writes the LEF view (`make layout`, which first builds the phase generator's routed block and copies its GDS with layout/phasegen_block.py), the extraction with one device per transistor (`make extract`) and the script of the pictures (`make layout-png`) |
| spice/ | the top level punctra, the d_cosim wrapper of the phase generator, the wiring between the leaves (generated by spice/wires.tcl from the macro's extraction, `make wires`), and the generator of the phase generator's standard-cell netlists, synthesised and routed |
| rtl/ | the phase generator and the macro's black box for a chip's Verilog, and in rtl/tb/ the phase generator's self-checking bench and reset test with the Tcl that runs them |
| model/ | the real-number model and its testbench, the trim target and the routed phase delays (both generated, see their first lines) |
| flow/ | the phase generator's configuration of the stock flow, with its pin placement, and the flow script that runs it and times the routed block at slow and fast (logic_flow.tcl) |
| benches/ | ngspice decks, and the whole-filter and model benches with the deck writer that they share (wholefilter.tcl) |
| tcl/punctra/ | measurement code: coherent DFT, closed form, trim search, loop margin, resonance fit, width from the two side ratios, settling times, the driver of the real-number model and the model's circuit with ideal switches, and the ngspice runner and block runs that give the filter's parameters |
| tests/ | Tcl tests, the planted faults and the crossing configuration |
| signoff/ | the configurations of the whole filter, of each drawn leaf and of the macro, the locked limits and the open items |
| doc/ | the datasheet, design notes, the design review, run times, records, the curves and their gnuplot scripts (doc/plots/) and a picture of the macro and of each leaf |
