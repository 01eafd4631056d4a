# Design notes

Failures met while building the filter, with their cause and fix, the filter over its tuning range and the model against the transistors. Figures name the run that showed them.

## Circuits

**Closed-form error of 0.65 dB at typical.** The first response run (signoff sim of `response` at typ) read the filter 0.57 dB low at f0 and 0.65 dB low at f0 + 20 kHz, against a limit of 0.5 dB. The response was also shifted down by about 1.7 kHz. The trim array then had its bypass switches (24 um each) next to a and b, and the switch_rsw fixture measured 260 fF on each switch node. Charge sharing with that capacitance costs 4·Rleg·Cp·f0 of the signal and moves the centre down. We moved the switched bits to the input end of each leg, so R0 now sits between them and the switch node. Cp fell to 106 fF and the error to 0.20 dB (the next response run at typ). With the measured Cp in the closed form (see below) it is 0.13 dB (the run after, and every CI run since).

**Cp in the closed form.** Each capacitor meets the switch node charged to the previous capacitor twice a period, once on a and once on b. Per period that moves 2·Cp·(V(k−1) − V(k)) into capacitor k, which for the f0 pattern is −2·Cp·(1 + j)·V(k). The envelope then follows G0/(1 + s + j(s + 2π(f − f0)RC)) with s = 2·R·Cp·f0, where R is the loop resistance. The band widens by 1 + s and the centre moves down by s/(2πRC). The trim target, the expected bandwidth and the steady-state start of the benches all use this form now.

**Capacitors started at zero.** A first transient used `uic` with `.ic` on the capacitor plates, and the capacitors still started at 0 V. The kit's cap_cmim has a 55 mΩ series resistor, so its inner node is not the plate that `.ic` sets. Without `uic` the operating point honours `.ic` on the plate and the inner node follows.

**Wire loads printed with m=1.** The xschem capacitor symbol writes `m=@m`. The wire estimates now override `format` so that their lines carry no multiplier.

**Switch-node glitches.** Each switch gate's falling edge kicks a and b by up to 90 mV during the non-overlap gap, when the node is held only by the leg resistor. The kick is common mode and at 16 MHz, so the differential output does not see it, but it shows on single-ended probes.

## Tuning range

The centre follows clk4, so the code trimmed at 4 MHz must also hold from f0 = 1 MHz (clk4 at 4 MHz) to 5 MHz (clk4 at 20 MHz). The tuning bench finds the code exactly as filter_tone does and then runs the transistor filter at the corner's own supply and temperature, once at each end of the range. Each run carries three tones of 33 mVpp at f0 − 40 kHz, f0 and f0 + 40 kHz, so their sum stays within the specified 100 mVpp, and all three are read in one 25 us window. The bench prints the gain at f0 at the outputs, the ratios of the two side tones against f0, and the bandwidth and centre found from those ratios.

**Bandwidth from the two ratios.** In the closed form G0/(1 + s + j(s + x)), the inverse power ratio of the tone at f0 ± Δ is 1 + (a² ± 2sa)/((1 + s)² + s²) with a = 2πΔRC. Half their sum less one gives M = a²/((1 + s)² + s²), and a quarter of their difference gives D = sa/((1 + s)² + s²). The bandwidth is then 2Δ·√(M − D²)/M and the centre lies at f0 − Δ·D/M. These hold for any single-pole response with its centre off f0, whatever moved it. The D term corrects the width by only about s²/2, so the width follows the mean of the two ratios. The upper ratio alone would mislead here. At typical it reads −2.98 dB at 1 MHz and −3.10 dB at 5 MHz, which the closed form without Cp takes for 80.6 kHz and 78.4 kHz, while the band in fact widens from 78.1 to 80.4 kHz.

The first table is from `signoff sim signoff/punctra.toml tuning --corner typ,slow_cold,slow_hot,fast_cold --samples 0 --out build/signoff/tuning_all -j 3` on 2026-12-23, on the first cut (C = 100 pF, every block a schematic). The closed form uses the block parameters at the same corner and the code in use.

| Corner | Code | Gain at 1 MHz | Bandwidth at 1 MHz (closed form) | Gain at 5 MHz | Bandwidth at 5 MHz (closed form) |
|---|---|---|---|---|---|
| typ | 14 | −1.99 dB | 78.13 kHz (78.44) | −2.28 dB | 80.37 kHz (81.13) |
| slow_cold | 5 | −2.02 dB | 77.24 kHz (77.72) | −2.22 dB | 78.79 kHz (80.19) |
| slow_hot | 5 | −2.00 dB | 75.92 kHz (76.37) | −2.25 dB | 77.50 kHz (78.83) |
| fast_cold | 27 | −2.00 dB | 77.52 kHz (77.70) | −2.33 dB | 80.24 kHz (80.69) |

The second is the design with every leaf drawn and C = 60 pF (see Drawn core and Drawn leaves), from the tuning bench in the clean-clone CI run of commit 4dd1eb9 on 2026-12-23, the same run as the datasheet's table. The closed form there takes Cp with the trim legs.

| Corner | Code | Gain at 1 MHz | Bandwidth at 1 MHz (closed form) | Gain at 5 MHz | Bandwidth at 5 MHz (closed form) |
|---|---|---|---|---|---|
| typ | 12 | −2.08 dB | 77.10 kHz (77.55) | −2.68 dB | 81.63 kHz (83.52) |
| slow_cold | 3 | −2.09 dB | 77.12 kHz (77.81) | −2.56 dB | 80.70 kHz (83.28) |
| slow_hot | 3 | −2.08 dB | 75.52 kHz (76.17) | −2.59 dB | 79.12 kHz (81.64) |
| fast_cold | 24 | −2.09 dB | 77.64 kHz (77.60) | −2.77 dB | 82.82 kHz (84.23) |

Every row holds at both ends of the range. Three things move with f0.

**Charge sharing grows with f0.** The share s = 2·R·Cp·f0 goes from 0.008 to 0.010 at 1 MHz up to 0.040 to 0.049 at 5 MHz. The trim target holds the share at 4 MHz, so the band of the closed form is 2.5% narrower at 1 MHz than at 4 MHz (78.44 kHz against the 80.46 kHz that filter_tone expects at typical on the same day) and 0.8% wider at 5 MHz. Sharing also sets the gain. The gain at 5 MHz is 0.20 to 0.33 dB below the gain at 1 MHz, against 0.28 to 0.34 dB from the change of s in the closed form.

**The break-before-make gap narrows the band at high f0.** Each capacitor is off its node for one gap in each of its two phases, so it is connected for 1/2 − 2·t_gap·f0 of the period and the band narrows by about 4·t_gap·f0. The gaps from `signoff sim signoff/punctra.toml phase_gap --corner typ,slow_cold,slow_hot,fast_cold --samples 0` on the same day are 380 ps (typ), 713 ps (slow_cold), 667 ps (slow_hot) and 228 ps (fast_cold), which gives 0.76%, 1.43%, 1.33% and 0.46% at 5 MHz. The transistor band at 5 MHz lies 0.94%, 1.75%, 1.69% and 0.56% below the closed form, between 1.22 and 1.27 times the estimate at every corner. We take the rest to be the switch resistance while the gate is still rising (the gate rise is 290 to 635 ps, 10% to 90%, against a 50 ns phase at 20 MHz).

**At 1 MHz the centre sits above f0.** The centre found from the ratios is 1.12 to 1.22 kHz above f0 at every corner, where the closed form with Cp puts it 0.31 to 0.37 kHz below. The side ratios then differ by 0.25 to 0.28 dB. The closed form is a narrowband approximation, and Δ/f0 is four times larger at 1 MHz than at 4 MHz. The width read from the two ratios is still only 0.2% to 0.6% below the closed form there, because the inversion allows for a centre off f0.

No row misses, so the drivers stay as they are. The paragraphs above use the first-cut run. With the drawn core and C = 60 pF the leg resistance is 1.74 times larger, so 2·R·Cp is 19 ns at typical (R = 71 kΩ, Cp = 139 fF) and sharing moves the band by about 2% per MHz of f0. With every leaf drawn the narrowest band is 75.5 kHz at 1 MHz and slow_hot, 3.5 kHz inside the 72 kHz of the row and 5.6% below 80 kHz. The widest share is 0.109 at 5 MHz and fast_cold, where the gain is −2.77 dB. Should the range ever need more margin at 1 MHz, the lever is Cp rather than the gap, because a smaller gap wins back at most 1.7% at 5 MHz and must stay above 100 ps at fast_cold and above the routed skew of the phase generator.

## Drawn core

The core is drawn by layout/punctra_core.tcl from the kit's generators: the 8 x 8 array of cap_cmim units, the switches in two mirrored rows at the west mouth of the channel with a dummy at each end, and the final drivers in the channel under column 0. Every port is on the west edge, so a and b run about 40 um. Each unit row carries four TopMetal2 tracks, one for each plate net, and every unit drops onto its own net's track. Four TopMetal1 trunks, translated copies of each other, join the tracks west of the array and reach their two switches through identical slices. All 32 tracks are the same length and each crosses all four trunks, so the plates see the same wiring.

**MIM area above the kit's recommendation.** The first layout held four 100 pF capacitors in 64 units of 64.5 um. The kit's DRC deck (`signoff run signoff/punctra_core.toml --only drc,lvs,pex`, 2026-12-23) flagged rule MIM.gR: the recommended total MIM area of a whole chip is 174,800 um², and the filter alone held 266,256 um². We cut C to 60 pF, sixteen units of 50 um for each capacitor, 160,000 um² in all (92% of the figure for a chip, which leaves about 22 pF of cap_cmim for the rest of the chip). R·C must stay the same, and the larger R also makes the sharing term larger, so the legs grew by 1.74 (R0 26.35 kΩ, Ru 638 Ω in rtrim at typ). The cost is in Cp. Each 100 fF now costs about 0.48 dB of gain and moves the band 5% at a held code (0.28 dB and 3% before), and the output noise rises by about 2 dB. The change was reviewed like the plan (design review, R4-1 to R4-7). On the extracted core the worst gain at f0 is −2.62 dB at fast_cold (`signoff sim signoff/punctra.toml filter_tone --corner typ,slow_cold,slow_hot,fast_cold --samples 0`, 2026-12-23), against −2.25 dB for the first cut.

**Guard ring against open gate ends.** With a gate contact at one end only, the generator's guard ring sat too close to the open gate ends for the pSD.i and pSD.j rules of the kit's full deck. Every device now has gate contacts at both ends.

**Metal rules at the hand-painted joins.** The kit's deck found five kinds of fault in the wiring we paint. Straps from the dummy strips overlapped the gate bus by 0.01 um and left a 0.13 um neck (M1.a), so they now run through the whole bus. Guard-ring straps 0.4 um wide sat 0.185 um from the gate buses, where wide metal needs 0.22 um (M1.e), so they are 0.29 um wide except at the via stacks. Gate jogs ended between the generator's via pads and left 0.155 um notches (M2.b), so they now cover both pads. Via pads of 0.3 x 0.3 um and the lone far gate contact of the one-finger pull-up were under the minimum area (M2.d, M3.d), so the pads are 0.3 x 0.5 um and a Metal2 patch covers the contact.

**Instances placed by their corner.** `getcell` placed each cell by the corner of its bounding box, not by its origin, so the units landed off the grid. The script places cells with `getcell NAME child 0 0 parent X Y`.

**Magic exits with 0 after a Tcl error.** A script that stopped half way still left the old GDS and a good exit status. `make layout` deletes the GDS first and fails when no new one is written. The script also sets boxes with `box values`, because `box` in microns prints every box and made a log of 143 kB.

**Every finger is a device after extraction.** The extracted netlist holds each 2 um finger of a switch as its own transistor, and the dummies too, so the core has 104 MOS devices instead of 16. The whole-filter runs take 2.3 times the CPU time of the schematic runs (filter_tone 245 s against 110 s at typ, same day) and core_tone three times.

**The clock period moved into the tone deck.** The tuning bench made the clock period a function of f0 inside wholefilter.tcl, and core_tone and powerup still read the old namespace variable, so their first runs after the merge stopped with a Tcl error and the core's spec check failed with no value. Both now compute the period from f0.

**Unequal gate lines.** Each gate line runs from slice 0 to its own driver, and the drivers sit at different distances. The gap from ph3 falling to ph0 rising is the smallest, 196 ps at fast_cold against 255 ps for the other three (`signoff sim signoff/punctra.toml phase_gap --corner fast_cold --samples 5`, 2026-12-23), and 190.8 ps in the worst of five mismatch samples. The rows hold, and the model will carry each gap.

## Drawn leaves

The trim array, the drivers and the followers are drawn by their own scripts in layout/ from the kit's generators, like the core. Each leaf is simulated on an extraction with one device per transistor (see Merged extraction below) and signed off in its own configuration.

**Trim array.** One rppd array of 64 columns holds both legs' unit segments in the order dummy, A B A B, dummy. Slot s (1 to 31) belongs to bit 4 less the trailing zeros of s, so every bit's units spread evenly about the centre. The five 20 um segments of each leg sit in a second interdigitated array beside the switch row, because one generator call repeats only one length. The p and n bypass switches of each bit sit side by side on one Metal2 gate line, with the bit inverters below them. inp and inn leave on the west edge, a and b on the east edge that faces the core.

**Vias smaller than 0.2 um.** The first cut of the trim array painted vias of 0.19 um. Magic cuts a via only from an area of at least 0.2 um, so the GDS had no cuts, and LVS saw 72 separate resistors and 200 nets instead of 26. Every via in the script is now a 0.2 um square.

**Gate pads of the one-finger inverters.** The generator's Metal2 gate pads on the 0.5 um NMOS sit 0.105 um from its drain strips, and with the PMOS pads they are under the Metal2 minimum area (M2.b, M2.d). The inverters are generated without vias on the gates and strips, and the script draws its own pads, widened to 0.22 um at both gate ends because the bare pads are under the Metal1 area (M1.d) and too narrow to enclose a via (V1.c).

**Wide Metal3 beside the gate line.** The inverter's output line is 0.45 um wide and runs more than 1 um beside the gate input line, where the kit's deck asks for 0.24 um of space (M3.e). The NMOS drain via moved down by 30 nm, which opened the gap to 0.27 um.

**EXTBlock in the array cells.** The EXTBlock rectangles first went into the top cell. The KLayout deck and signoff's flat extraction accepted that, but Magic's GDS input recognises rppd only where EXTBlock lies in the same cell as the poly, so a hierarchical read found no resistor at all. The rectangles now go into each array's own cell.

**Fixed segments beside the switch row.** The first cut placed the fixed array level with the unit array and left the top third of the cell empty at 5396 um². The fixed array now stands beside the switch row, and the block is 3772 um².

**Rppd bodies in the merged extraction.** Magic leaves the body of each rppd of a hierarchical read as a net of its own that only capacitors reach. ngspice then found a singular matrix, failed gmin and source stepping and fell back to a transient operating point, which every whole-filter bench refuses. Dropping those capacitors left the common-mode buffer's netlist with 51 fF of the 136 fF that Magic finds, under the half that signoff asks for, so layout/extract_merged.tcl keeps them and ties each body net to vss through 1 TΩ (76 nets in the trim array, 10 in the buffer's divider), as signoff's own extraction does.

**Narrow driver devices without guard rings.** The first driver layout used the generator's guard rings and strip vias. The kit's deck found the Metal1 strips of the three narrow devices (0.15, 0.2 and 0.3 um) 0.16 um from their gate pads (M1.b), their drain strips under the Metal1 minimum area (M1.d), and Via1 spacing faults (V1.b). The driver devices are now drawn without rings, strip vias or gate vias. Their gate contacts face the gap between the rows, a substrate tap and an n-well tap run under the rails, and the whole chain is wired on Metal1.

**Tap enclosure under the vdd rail.** The driver's n-well tap first ran 0.06 um below the cell's top edge, where the n-well ends, but the n-well must enclose its tap by 0.24 um (NW.e). The tap now sits 0.4 um below the edge under a 0.8 um rail, and the tap diffusion is painted 0.08 um around its contacts, because 0.06 um failed Cnt.c.

**Multi-finger strips and gate bars in the follower.** The generator's Metal2 on each strip of the 4-finger follower and current source ends 0.105 um from the Metal2 gate bar (M2.b, 20 faults). These devices are generated without strip vias, with a short via stack under each strap instead.

**vdd rail beside the gate bar.** A wide vdd rail painted over the current source's ring made one wide line 0.185 um from the gate bar, where M1.e asks for 0.22 um. The rail now runs above the ring and joins it by three 0.26 um straps.

**Diffusion of the smallest driver device.** MN1 of the driver (0.15 um) extracts with 0.1005 pm² of drain and source against 0.051 pm² in the schematic, because the kit widens the diffusion at the contacts of so narrow a device. LVS accepts it, and the gap figures include it.

**Metal2 strips against the gate bar of the buffer.** For the long-channel devices with joined gates, the generator ends each strip's Metal2 0.15 um from its own Metal2 gate bar, and the kit's deck found 22 M2.b faults on the bias row and the mirror. Both devices are drawn without Metal2 on their strips (`viasrc 0 viadrn 0`). Each strip that we wire is reached through its own Via1 on a 0.3 x 0.5 um Metal2 pad, and the drain of each diode-connected device reaches its gate bar in Metal1.

**Metal2 pads of the buffer under the minimum area.** The rppd end pads (0.36 x 0.37 um) and the input quad's separate gate pads (0.28 x 0.29 um) are under the 0.144 um² minimum, and the deck found 21 M2.d faults. The unused end pads of the divider grow to 0.42 um, and every gate pad of the quad is stretched to 0.525 um on the side away from the strips.

**Divider in units of 73 um.** Each 146 um resistor of the VDD/4 divider is drawn as two 73 um strips placed R1 R2 R3 R4 R4 R3 R2 R1 between two dummies, so each resistor's units share the array's centre. The schematic lists the same units so that LVS compares unit with unit.

**Switch-node capacitance of the drawn trim array and followers.** With the trim array and the followers drawn, switch_rsw read 151.1 fF at slow_cold, over our 150 fF row (139.8 fF with their schematics). a and b swing in antiphase, so a coupling between the p and n legs sees twice the swing and loads a and b four times as much as the same capacitance to vss. In the first layout the two legs' node, jumper and top tracks alternated p, n, p, n, 0.64 um apart, and the fixed array's straps and a and b themselves ran on neighbouring tracks. Each leg's tracks are now kept together, and the two groups meet only where both sides sit near AC ground at mid codes (inp and inn, bit 0, bit 2). The fixed straps of the two legs and a and b run 1.9 um apart. Most of what remained between neighbouring segments came from the rppd generator's Metal2 pads on the heads, so the arrays are drawn with `vias 0` and each head gets one via under its stub. Node 5 comes up on Metal2 for p and on Metal4 for n, because the two lanes run side by side for 10 um. In the follower most of the input's capacitance to vss came from the drain strips beside the gate fingers, whose contacts now cover 70% of each finger with the gain unchanged (−0.204 dB at slow_hot). The trim array's share of Cp at a fell from 12.6 to 7.0 fF, by a resistive-network weighting of its extracted capacitors, and switch_rsw reads 144.9 fF at slow_cold (`signoff sim signoff/punctra.toml switch_rsw --corner slow_cold --samples 0`, 2026-12-23).

**Circuit faults on drawn blocks.** The planted faults of the buffer and the trim array changed only the schematic. Once both blocks were drawn, the patched schematic no longer matched the extraction, so signoff refused the netlist and the row gave no value, which is no catch. Each patch now makes the same slip in the schematic and in the layout script, and its build is `make all`: the buffer's pair drains swapped (cm_offset reads 810 to 990 mV) and the trim array's fixed segments 16 um long (trim_covers_narrow reads 82.5 kHz at fast_cold). The shorter segments also break the kit's rule Rppd.c at their heads, which this fault does not rely on.

**Merged extraction.** Magic keeps every finger as a device, which would have added 120 switch fingers of the trim array and 10 follower fingers to every whole-filter run. layout/extract_merged.tcl (make extract) extracts each leaf flat with all of Magic's capacitance and writes each transistor as one device: the fingers that share model, length, gate, bulk and both nets become one device of the summed width with ng fingers, and each finger's junction area and perimeter is added on the side of the net it touches. Width is summed rather than copied with m, because copies made with m share one mismatch draw. Magic's own `ext2spice merge aggressive` was tried first and writes M=n with the junctions of one finger, which left the switches' junctions 10% short of the schematic's. On the core the merged netlist reads 3.5 fF less Cp than the finger-by-finger one (135.4 against 139.0 fF in switch_rsw at typ, `signoff sim` of a trial configuration with the core's extracted key, 2026-12-23), because the kit's model treats one device of eight fingers differently from eight one-finger devices, and it halves the CPU time of the whole-filter runs (filter_tone at typ 124 s against 204 s, the same trial and the configuration of the day).

**Bias switch in narrow fingers.** The bias switch of CMBUF was first sized in a scratch run with one 8 um NMOS finger, which dropped 23 mV at 10 uA at ss, −40 C and 1.08 V. There the pin sits near 0.5 V, both halves of the switch are close to their threshold, and the PMOS half carries almost nothing. Drawn as four 2 um fingers (MNSW shares its cell with the divider's foot switch), the same width dropped 37 mV, because the model gives narrow fingers a higher threshold. A wider switch drops less but leaks more into the pin's sink in standby. For 8 um in one, two or four fingers the drop times the leakage at ff, 105 C stays near 1.2 nA·V (37 mV and 34 nA for four fingers, scratch ngspice runs of the switch alone, 2026-12-24), so we kept four fingers. The switch stays under 15 kΩ over the whole pin range from 0 to 1.08 V at slow_cold. Note that the lv NMOS leaks least at minimum length at ff, 105 C (3.7 nA/um at 0.13 um against 25 nA/um at 0.5 um), so every enable NMOS has minimum length. The PMOS half has 0.3 um, where the PMOS leaks 1.2 nA/um against 8.2 nA/um at 0.13 um.

**Gate bars of the bias switch.** The first layout of the switch took en and en_b up from the middle of each Metal2 gate bar with a 0.3 um strap. The generator draws short Metal2 via stubs on top of the bar, and the kit's deck found four M2.b notches between them and the strap. Each bar now widens over its stubs before the strap rises.

**Standby current of the leaves.** With en low, the 10 uA sink on the pin and 1.32 V at ff and 105 C, the extracted CMBUF draws 79 nA, of which 38 nA leak through the open bias switch into the sink and about 34 nA through the divider's foot switch, and each extracted OUTBUF draws 6.8 nA, mostly the leakage of its current source into the pull-down (scratch ngspice runs on the merged extractions, 2026-12-24). At ff and −40 C the same figures are 0.29 and 0.04 nA. With en high the foot switch raises vcm by 0.23 mV at slow_cold, and OUTBUF's gain and input capacitance at typ move by less than 0.001 dB and 0.002 fF against the leaf without the enable devices.

## Assembled macro

**Floorplan.** The core stays as drawn, with its port mouth on the macro's axis, and every other block stands in one column west of it (layout/punctra.tcl). The trim array is placed upside down, so that a lies above b as in the core, and its a and b ends sit 0.96 um either side of the axis. Both run 24 um to the core and jog to the core's own ports, and the two followers, mirrored about the axis, tap them on the way. The four drivers stand in a staircase below, each 8 um east of and 8.8 um below the one before, and each phd line climbs to the core 0.8 um closer to it than the line above. A line's length is the height of its riser plus its two runs east, which the staircase makes the same for all four, 68.1 um. The phase generator's block sits below the drivers with its phase pins on its north edge under each driver. vdd and vss run as a ring (vss inside) on TopMetal1 up the sides and TopMetal2 across, Metal5 buses above and below the trim array feed the small blocks, and TopMetal1 straps join the block's own ring.

**Wiring between the leaves.** The estimate was 50 fF on a and b and 20 fF on each phd line. The macro's extraction gives 2.3 fF on a, 2.2 fF on b, 0.4 fF from a to b, 8 to 12 fF on the phd lines and 6 to 15 fF on the ph lines, most of them inside the phase generator's block (`make wires`, 2026-12-23). a and b are short and cross only the bias line, so Cp fell from 144.9 to 98.0 fF at slow_cold (`signoff sim signoff/punctra.toml switch_rsw --corner typ,slow_cold --samples 0`, 2026-12-23).

**A supply strap with no via.** The first LVS of the macro found the five PMOS of the trim array's bit inverters on a net of their own, apart from vdd. The straps from the trim array's rails to the ring were 0.6 um tall, and Magic cuts no TopVia1 from an area that small, because the via needs 0.42 um plus the TopMetal1 enclosure on each side. The straps are now 1.8 um tall like the buses, which hold cuts.

**Via pads at the top of the phd risers.** The kit's deck found four M3.d faults (Metal3 under 0.144 um²) on the 0.3 um pads where each phd riser climbs from Metal2 to Metal4. The pads are 0.4 um square.

**Repeated times in the macro's power-up.** The first `make powerup` on the macro's extraction stopped after its 60 us run with "time is not strictly increasing". Late in the run ngspice took steps so short that 8 digits printed two equal times, which the reader refuses. The power-up deck now writes 12 digits, as the tone decks do.

**The production trim on the macro ran out of time.** The first `make trim-transistors` on the macro's extraction stopped at its bench's 90 minutes, in the last of its seven runs of 33 to 58 us, each about 17 minutes on the macro beside the clean-clone CI run. Its search had tried codes 15, 7, 11, 13 and 12 and read −3.4310, −2.7728, −3.1077, −3.2735 and −3.1974 dB against the target of −3.1161 dB, so it would have kept code 11, the model's (read again from the run's own files with the bench's reader). The bench now allows 240 minutes and runs its two response runs at once, and its rerun on an idle machine finished in 98 minutes with code 11 (doc/records.md).

**Standard-cell fill in the macro's runs.** Every fill cell of the phase generator's block holds a piece of poly and of active area that nothing connects. The merged extraction tied each of these 2,354 nets to vss through 1 TΩ, as it does an rppd body, and a 0.5 us run of the macro then took 105 s of CPU against 16.5 s with those nets left out (scratch ngspice runs on the macro's extraction at typ, 2026-12-23). For the macro, layout/extract_merged.tcl now takes each such net out exactly, leaving C_i·C_j/ΣC between each pair of its neighbours, fewest links first, and the same run takes 23.5 s, or 13.9 s with KLU, which the macro's configuration now uses. The leaves keep their ties, because taking out the divider's bodies left the buffer's netlist with 52 fF of the 136 fF that Magic finds, under the half that signoff asks for. The whole macro with its phase generator in transistors agrees with the whole filter run leaf by leaf within 0.004 dB at typ (macro_tone against filter_tone, `signoff sim` at typ, 2026-12-23): gain at f0 −2.344 dB against −2.348 dB, and rejection 29.22 and 27.23 dB against 29.22 and 27.22 dB.

**Enable wiring.** OUTBUF grew from 8 to 11.94 um for its pull-down and inverter, which would have reached the vss stacks and the a and b risers east of it. The followers moved 4 um west, and the bias line and the a and b taps now run in the 2 um between them and the trim array, in the same order as before. The wiring on a and b rose from 2.3 and 2.2 fF to 3.0 and 2.8 fF (`make wires`), and the trim target moved from −3.1161 to −3.1157 dB (`make trim-target`, 2026-12-24). en leaves the west edge beside clk4 and rst_n for the phase generator's pin, climbs a Metal4 riser west of the blocks to a Metal3 run above CMBUF, and comes down a Metal4 riser east of the followers, with a stub to CMBUF's pin. ibias now goes to CMBUF's switch, and CMBUF's bias line feeds the followers. DRC and LVS of the macro passed at the first run of the new script (`signoff run signoff/punctra_macro.toml --only drc,lvs`, 2026-12-24).

**Standby of the macro.** The first standby run on the macro's extraction, with the routed block of commit 3b729ed, missed at ff, 105 C and 1.32 V: 1.36 uA with clk4 at 20 MHz and 0.94 uA with it stopped. With the smaller block of commit 8814e7b (Phase generator, below) it read 0.91 and 0.49 uA there, and with the decks started in operation (below) 0.88 and 0.47 uA, against 0.41 and 0.01 uA at fast_cold itself (`signoff sim signoff/punctra_macro.toml standby --corner slow_cold,fast_cold,typ,slow_hot`, 2026-12-24). About 0.32 uA of the clocked figure is the clock gate's own clock inverters, which is why the margin stays near 10%. The first standby decks started in standby, and their operating point with every switch open converged only through ngspice's transient fallback, and at slow_cold not at all ("Transient op failed, timestep too small", the clean-clone CI run of commit 9d73559, 2026-12-24). The decks now start in operation with the capacitors at VDD/4, as idd does, and pull en low at 0.5 us, which also follows the chip's own sequence. The macro's operating point needs that .ic too, and signoff renames the extraction's nets in a plain deck (xcore.top0 became xcore_top0, which the netlist does not have), so the macro's standby deck is written by benches/standby_macro.tcl as macro_tone's decks are. The current is averaged from 2 to 3 us with the clock running and from 4 to 5 us after it stops, and any node that is still settling then only adds to it.

**Time step at the clock gate.** With the routed block of commit 3b729ed, where clk4 drove the clock gate and the gate a tree of three buffers, the macro_tone run at f0 + 1 MHz stopped at 5.13 us with "Timestep too small ... trouble with node clk4" (`signoff sim signoff/punctra_macro.toml macro_tone --corner typ`, 2026-12-24). With the block of commit 8814e7b the same command ran through at typ (gain at f0 −2.33 dB, 0.080 mA, 650 CPU s). We did not find what the first block did to the clock node, so a recurrence would show as a failed macro_tone run.

**Wake-up from a held and from a discharged state.** The first wake-up bench pulled en low for 10 us from the running filter and read 1.25 us at slow_cold, because the capacitors and vcm hold their charge over so short a standby and only the followers and the bias must recover. A standby between measurements is much longer, and leakage then takes the capacitor plates and vcm towards vss. The wake-up row now starts from that state (en low from the start, the plates and vcm at 0 V by .ic) and reads 18.75 us, as the power-up record does, and the held case keeps a row of its own (`signoff sim signoff/punctra.toml wakeup --corner slow_cold --samples 0`, 2026-12-24).

## Model

model/punctra_model.sv steps the four capacitors and the two switch nodes from one switch event to the next. Between events every node relaxes exactly towards its steady response to the input tones, one exponential for each RC. A closing switch first shares charge between its capacitor and the node's Cp, and two switches on one node (an overlap) exchange charge through both switch resistances. The parameters come from block runs at the same corner and sample: Rleg at every code from rtrim, each switch's resistance, each capacitor and Cp from switch_rsw, and the turn-on and turn-off time of each phase from phase_edges, plus the routed skew of the phase generator's outputs (model/routed_delays.params). An ngspice run of the same circuit with ideal switches and the model's parameters at typ gives the same upper ratio, mean ratio and gain at f0 within 0.002 dB (a scratch deck, 2026-12-23), so the model solves its own circuit.

**Model against transistors.** Before the leaves were drawn the model's band was 1.16% to 1.32% wider than the transistors' at every corner, and the mean of the two side ratios missed our 0.05 dB row (0.049 to 0.059 dB). Two attempts on Cp are in doc/records.md. The third found two causes, each on the transistors at typ. First, switch_rsw drove a and b of one phase in phase, so the coupling of about 0.2 pF between opposite plates dropped out of C. It now drives b in antiphase, as the filter does, and C reads 61.38 pF against 60.96 pF at typ (+0.69%), with Cp unchanged. On its own that took the model's excess from 1.28% to 0.51% at typ and the mean ratio error to 0.021 dB (model_agree at typ and slow_hot, 2026-12-23). Second, `make substitutions` replaced one part at a time (doc/records.md). The followers narrow the transistors' band by 0.09% and the real gate edges by 0.42%, while the capacitance along the drawn rppd legs widens it by 1.3%. The model takes Cp without the legs, and these parts nearly cancel. With every leaf drawn the model's band is 0.14% to 0.46% wider than the transistors' at typ, slow_cold and slow_hot and 0.37% narrower at fast_cold, the mean ratio agrees within 0.020 dB, the upper ratio within 0.029 dB and the gain at f0 within 0.029 dB (model_agree in the clean-clone CI run of commit 4dd1eb9, 2026-12-23), so the model is not given the legs' capacitance, the followers or the gate edges. Each of the three would be one more term in its equations: a share of the leg capacitance in Cp, the follower as a lag on a and b, and a switch resistance that falls along each edge.

**Followers at the switch nodes.** A PMOS follower driving 1 pF has a negative input conductance that grows with the square of frequency, −9.7 nS at 1 MHz, −2.3 uS at 16.75 MHz and −6.4 uS at 32.5 MHz, and an input capacitance that rises from 8.7 fF at 1 MHz to 33 fF at 32.5 MHz (AC run of the outbuf bench at typ, 2026-12-23). The design review's periodic calculation with a linear follower of that conductance puts its shift of the band at −0.35%, and the substitution run measured −0.09% (both followers replaced by their 9.4 fF at 4 MHz). An earlier scratch run read 90.0 kHz with ideal legs and no followers against 78.6 kHz with both, and the note then put 14% on the followers. That run changed two parts at once. One part at a time, the legs account for 1.3% and the followers for 0.09%, so the 14% does not stand. The substitution bench did not repeat that scratch run's combination.

**Overlap in the model.** The model took Cp as settled at once after every switch event. With two switches on one node, Cp settles through both in Cp/(1/Rleg + 1/Rsw0 + 1/Rsw1), about 9 ps at typ, as long as a short overlap itself, so the model let the two capacitors exchange charge for the whole overlap and overstated the image of a 10 ps overlap by 4 dB (38.7 against 42.8 dB on one sample at slow_cold, `make image-ideal`). Each node now keeps its own deviation from the settled voltage while two switches are on. It decays with that time constant and pours its charge into both capacitors in the ratio of their switch conductances, and a node left with one capacitor shares its charge with it at once. The model then read 42.87 against 42.81 dB on the ideal-switch circuit. Without overlap the model and the ideal-switch circuit agreed within 0.14 dB on six samples, so the image row and its figure (58.9 dB worst) did not change then. All of these figures were read from 64 samples a period on both sides (see Tones in continuous time), and the overlap change holds in continuous time too: with 20 ps of overlap on sample 6 the model reads 36.80 dB and the ideal-switch circuit 36.80 dB (`make image-ideal`, commit 85df0ce).

**Trim target.** `make trim-target` finds the leg resistance that gives exactly 80 kHz on the model at typ, by a secant on a common scale of both legs, and takes the ratio of f0 + 40 kHz to f0 there. Each −3 dB point of the model is found within 10 Hz, so a width within 1 Hz could not be reached and the secant stops within 25 Hz (about 0.001 dB of ratio). With every leaf drawn the target was −3.2086 dB (`make trim-target`, 2026-12-23, against −3.2159 dB on the drawn core alone), and the model's typical code 12 is also the one whose transistor ratio is nearest the target (trim_check, 0.010 dB from it, against 0.063 dB for code 13, clean-clone CI run of commit 4dd1eb9). Read in continuous time the target is −3.2083 dB (`make trim-target` of commit 85df0ce), and code 12 stays the nearest, 0.010 dB from it against 0.064 dB for code 13 (trim_check, commit 7ca7140).

**Swallowed gate pulses.** A testbench that masked ph for one instant left a switch closed for good. A pulse shorter than the difference between the turn-on and turn-off delays scheduled its turn-off before its turn-on. The turn-off now waits for the turn-on.

**Steady-state start in the model.** The start takes the closed-form steady state with the loop time constant 2·(Rleg + Rsw)·C and 90 degrees added, because ::punctra::cap_steady_state works in sines and the model's tones are cosines. With that start a run settles in two envelope time constants.

**Staircase products in the model's reading.** The switch nodes carry products at even multiples of f0 from each tone, which a window of whole tone periods does not null unless the tone lies on a grid of f0. The model therefore reads each tone over four windows an eighth of a period of f0 apart and averages the phasors. The products are part of the waveform itself, so the continuous-time reading below still needs the four windows.

**Tones in continuous time.** The model used to write va, vb and vin 64 times a period of f0, and the Tcl reader took a DFT of those samples. Unequal phase edges leave a and b floating for gaps of different length (0.69 to 0.85 ns on one sample at slow_cold), so each period carries short pulses whose harmonics stay flat to several GHz, and a uniform grid folds them onto the bins near f0. Near a tone of −3 dB this is invisible, but the image sits 60 to 80 dB lower, where the folded pulses moved the reading by up to 9 dB either way. On model_image's sample 6 at slow_cold the model read 59.85 dB from 64 samples a period, 59.81 dB from 640 and 67.60 dB from 6400 (scratch runs of the same parameter file, 2026-12-23), so even 6400 points a period had not converged.

The model now reads each tone itself. Between two switch events va − vb is a sum of the input tones and a few decaying exponentials, the same closed form that the model steps with, so its product with cos(ωt) and sin(ωt) integrates exactly. For every read (a frequency and a window, given as `read F START STOP` in the parameter file) the model adds up these integrals piece by piece and writes them to the file named by `+model_reads`. The Tcl driver turns the four reads of a tone into its amplitude and phase. Sample 6 now reads 66.68 dB, against 66.72 dB for the ideal-switch deck read from its own time points at a largest step of 0.2 ns, and the deck moves by under 0.01 dB at 0.1 and 0.05 ns (scratch runs, 2026-12-23). Sample 10 reads 78.29 dB, where 64 samples read 87.24 dB and the review (DR-19) read 74.0 dB from 6400. The sample grid is still there for the logic bench and the model's mapping tests. The vvp run of that sample takes 0.52 s against 0.36 s before, and Tcl no longer reads back 12800 samples, so a model run costs about the same. A model_image run took 12.3 to 14.9 CPU seconds per sample after the change and 14.4 to 17.0 before (`signoff sim signoff/punctra.toml model_image --corner slow_cold`, commits dad1ca6 and 1d18734, 2026-12-23).

We checked the reading three ways in tests/tcl/model.test. With every switch open the output is vin/(1 + jωRlegCp) exactly (model-1.5). With equal parts every edge falls halfway between two samples of the 64-point grid, where a trapezoid sum is accurate, and it agrees with the integrals within 0.04% (model-1.6). With one phase turned on 100 ps late and Cp = 0 the image follows by hand from the envelope of the capacitor pattern: once a period the output carries a pulse of the input less the capacitor difference, and two capacitors miss that much charging, which together give −83.59 dB at Rsw = 140 Ω. The model reads −83.78 dB, the deck −83.69 dB, and 64 samples a period read −76.2 dB (model-4.9). In scratch builds, the sine integral of the decaying terms with its sign swapped failed seven of these tests, and the tones' cosine integral doubled failed five. After the change, with the new trim target, model_agree, model_trim, trim_check and logic_bench met every row (`signoff sim` of commit 7ca7140, 2026-12-23): the mean ratio agrees within 0.020 dB, the upper ratio within 0.026 dB and the gain at f0 within 0.027 dB at typ, slow_cold, slow_hot and fast_cold, and the trimmed band spans 78.6 to 81.4 kHz over every corner, supply and temperature.

**Edges on a 50 ps step.** phase_edges runs one ring period with a 50 ps time step. Against a 10 ps step every edge moves later by about 20 ps alike and each gap by under 2 ps (typ), in a quarter of the CPU time. The model uses only differences between edges.

**Bandwidth steps from three tones.** model_trim takes the band at codes 0 and 31 from both −3 dB points, and the steps between all 32 codes from the width of three tones 40 kHz apart. The −3 dB search at every code would have cost about 50 CPU seconds in each of the bench's 28 runs.

**Trim tones in short windows.** The first `make trim-transistors` on the drawn core kept single tones of 100 mVpp with 8 us of settle and a 4 us window. Its ratio at code 13 came out 0.053 dB above the three-tone run of trim_check, and the level at f0 + 40 kHz moved by 0.067 dB between the two halves of its window, because the start from the closed-form steady state leaves a transient near f0 that a 4 us window cannot separate from a tone 40 kHz away. The bench now reads both trim tones in one 25 us window, as the production test does (doc/records.md).

**Build of the trim fault.** The planted fault of the trim array first rebuilt only the netlists, but model_trim also needs the model, the RTL and the core layout in the copy. Its build is `make all`.

**Noise of the loop resistance.** The noise bench first took the leg resistance from a DC fixture at 10 mV and read 32.4 kΩ at code 14, where rtrim reads 35.2 kΩ (both `signoff sim` at typ, 2026-12-23). The deck needs `rshunt` for the plates behind open switches, and at DC every node of the leg leaks about 0.3 nA through it, about 30 nA in all against the leg's 280 nA. The leg and the switch are now read small-signal (1 kHz and 1 MHz), where the shunts weigh under 0.1%.

## Phase generator

**Skew of ph3.** The next-state logic reads ph0 to ph2 but not ph3, so in the first routed result ph3 left about 150 ps ahead of the others at slow, 120 ps of skew against the quarter of the smallest gap (47.7 ps). A hook after global placement (flow/punctra_phasegen/balance_phases.tcl) moves those loads behind the port buffers, so each register drives its port buffer alone. That brought the skew to 4.3 ps at slow and 3.8 ps at fast (the clean-clone CI run of the README), and with the pins of the block below it is −1.34 ps at slow and 0.02 ps at fast (`signoff sim signoff/punctra.toml logic_flow --corner typ`, 2026-12-23, commit f322bc5).

**Derate and skew.** The slacks include the 5% derate. The phase arrivals are read without it, because the derate scales the whole 700 ps of each path at slow, the clock tree shared by all four included, and a late fall against an early rise then reads about 72 ps of skew. The model takes the arrivals without derate.

**Block for the macro.** `make phasegen-block`, which `make layout` calls, runs the stock flow with the configuration of the logic_flow bench in build/phasegen/flow. It runs on one core as the bench does, and both give the same routed DEF. The rule copies the flow's 6_final.gds to build/layout/punctra_phasegen.gds (top cell punctra_phasegen, every standard cell merged in, pins on datatype 2 with their labels) and writes build/phasegen/punctra_phasegen_routed.spice from 6_final.v with spice/phasegen_cells.tcl. That subcircuit has the ports clk4 rst_n en ph0 ph1 ph2 ph3 vdd vss on the kit's sg13g2_stdcell subcircuits, and the fill cells are left out because they hold no devices. The flow takes 41 to 54 s of wall time on one core (logic_flow and `make routed-delays`, 2026-12-23), and a clean clone's `make -j4 all` on two cores took 45 s, the flow included.

The die is 130 by 130 um with the core from 17.5 to 112.5 um in both directions. flow/punctra_phasegen/io.tcl places the pins through the flow's IO_CONSTRAINTS, each on the routing track nearest to the place that the macro asks for, so every centre below is within 0.2 um of it. The phases' labels read ph0 to ph3 in build/layout (see the note on bus labels below).

| Port | Layer | Edge | Centre (um) | Rectangle (um) |
|---|---|---|---|---|
| ph0 | Metal2 | north | (95.04, 129.64) | 94.94 to 95.14, 129.28 to 130.00 |
| ph1 | Metal2 | north | (103.20, 129.64) | 103.10 to 103.30, 129.28 to 130.00 |
| ph2 | Metal2 | north | (110.88, 129.64) | 110.78 to 110.98, 129.28 to 130.00 |
| ph3 | Metal2 | north | (119.04, 129.64) | 118.94 to 119.14, 129.28 to 130.00 |
| clk4 | Metal3 | west | (0.36, 70.14) | 0.00 to 0.72, 70.04 to 70.24 |
| rst_n | Metal3 | west | (0.36, 60.06) | 0.00 to 0.72, 59.96 to 60.16 |
| en | Metal3 | west | (0.36, 49.98) | 0.00 to 0.72, 49.88 to 50.08 |

The supplies run as the platform's ring, VDD outside and VSS inside, with TopMetal1 for the vertical segments and TopMetal2 for the horizontal ones, and with stripes across the block that end on the outer ring. Every shape below is a pin of its net in the GDS (x range, then y range, in um).

| Net | Layer | Segment | Rectangle (um) |
|---|---|---|---|
| VDD | TopMetal1 | ring, west | 1.26 to 6.26, 2.40 to 126.12 |
| VDD | TopMetal1 | ring, east | 123.82 to 128.82, 2.40 to 126.12 |
| VDD | TopMetal2 | ring, south | 1.26 to 128.82, 2.40 to 7.40 |
| VDD | TopMetal2 | ring, north | 1.26 to 128.82, 121.12 to 126.12 |
| VDD | TopMetal1 | stripe | 68.06 to 70.26, 2.40 to 126.12 |
| VDD | TopMetal2 | stripe | 1.26 to 128.82, 69.20 to 71.40 |
| VSS | TopMetal1 | ring, west | 8.26 to 13.26, 9.40 to 119.12 |
| VSS | TopMetal1 | ring, east | 116.82 to 121.82, 9.40 to 119.12 |
| VSS | TopMetal2 | ring, south | 8.26 to 121.82, 9.40 to 14.40 |
| VSS | TopMetal2 | ring, north | 8.26 to 121.82, 114.12 to 119.12 |
| VSS | TopMetal1 | stripes | 30.26 to 32.46 and 105.86 to 108.06, 2.40 to 126.12 |
| VSS | TopMetal2 | stripes | 1.26 to 128.82, 31.40 to 33.60 and 107.00 to 109.20 |

The block alone passes the kit's DRC deck and LVS under signoff (180 devices and 8 ports match), checked with a scratch configuration of kind analog outside the repository and `signoff run ... --only drc,lvs` (2026-12-23, commit f322bc5). The flow's output needed no change for DRC. Antenna and density rules were not run, because signoff leaves antennas out and judges density only on a finished tile. Magic can also take the block as a subcell. These commands read it, place it in a new top cell, label the ports there and write a GDS that passes the same DRC and LVS against a wrapper subcircuit:

    gds readonly true
    gds read build/layout/punctra_phasegen.gds
    load phasegen_wrap
    box 0 0 0 0
    getcell punctra_phasegen child 0 0 parent 0um 0um
    box values 94.94um 129.28um 95.14um 130.0um
    label ph0 c metal2
    select area label
    port make
    gds write phasegen_wrap.gds

The other ports are labelled the same way on their pin rectangles, and vdd and vss on metal6 (TopMetal1) over the west segments of their rings. Magic was not tried without `gds readonly true`, which keeps the standard cells' GDS layers as they are.

**Clock gate and enable.** en low stops clk4 in the kit's clock gate sg13g2_slgcp_1, which the RTL instantiates on the clk4 port itself, and clears the ring through the registers' asynchronous clear (rst_n and en). In the routed netlist the clk4 port drives only the gate's CLK pin. The first routed block had a clock tree of three sg13g2_buf_4 behind the gate and input buffers on rst_n and en, and both went for standby leakage (below). The SDC times rst_n and en against clk4, so STA checks the gate's enable as a clock-gating check and the release of the clear as a recovery check (39.66 and 39.69 ns of setup slack at slow in a scratch OpenROAD report on the routed block of commit 3f8bab3). Yosys reads the kit's Liberty as black boxes before the RTL, so the gate stays the kit's cell in the synthesised netlist, and make refuses a netlist without it. Icarus takes the kit's cell models as library files in every compile.

**Routed arrivals with the clock gate.** The gate sits ahead of the clock tree, so every phase arrival grew by about 160 ps at slow and 70 ps at fast, and logic_flow missed its drift row at 163.66 ps (a scratch run of flow/logic_flow.tcl on the working tree before commit 3f8bab3, 2026-12-24). `make routed-delays` wrote model/routed_delays.params again, and `signoff sim signoff/punctra.toml logic_flow --corner typ` then met every row with 0 ps of drift, a skew of 3.59 ps at slow and 2.82 ps at fast, and hold slack of 0.45 ns at slow and 0.19 ns at fast (commit 3f8bab3). The model benches that read the file were not run again.

**Standby current of the phase generator.** The d_cosim benches draw nothing for the phase generator, so we measured its supply current alone with scratch ngspice decks on its cell netlists and the kit's cell SPICE, outside the repository (2026-12-24, commit 3f8bab3). Each run lets the ring run, pulls en low at 300 ns and averages i(vdd) from 510 to 1510 ns, with clk4 at 20 MHz or stopped low. "Without gate" is a scratch copy with clk4 straight to the registers and en still clearing them (tests/cases/clock_gate_left_out.patch), synthesised with the same Yosys script and routed with the same flow. Currents are in nA.

| Netlist | Corner | 20 MHz, gate | Stopped, gate | 20 MHz, without gate | Stopped, without gate |
|---|---|---|---|---|---|
| synthesised | tt, 27 C, 1.2 V | 234 | 2.8 | 1255 | 2.3 |
| synthesised | ss, −40 C, 1.08 V | 197 | 0.41 | 1092 | 0.32 |
| synthesised | ss, 105 C, 1.08 V | 202 | 5.1 | 1089 | 4.2 |
| synthesised | ff, −40 C, 1.32 V | 288 | 4.7 | 1543 | 3.8 |
| synthesised | ff, 105 C, 1.32 V | 546 | 225 | 1886 | 191 |
| routed | tt, 27 C, 1.2 V | 239 | 7.0 | 3420 | 6.4 |
| routed | ss, −40 C, 1.08 V | 197 | 0.58 | 2999 | 0.49 |
| routed | ff, 105 C, 1.32 V | 1036 | 715 | 4785 | 680 |

With clk4 stopped high the synthesised netlists draw within 9 nA of the stopped-low figures. The routed netlists carry no wiring capacitance. With the gate, the 0.2 to 0.32 uA that clk4 adds at 20 MHz is the gate's own clock inverters and latch, which still toggle. Without the gate the synthesised netlist alone draws 1.09 to 1.89 uA at 20 MHz, so a phase generator without it would break a 1 uA standby row on the whole filter at every corner, but only by 9% at the slow corners. Scaled to 16 MHz it would draw about 0.87 uA there, so the standby rows run clk4 at 20 MHz. The synthesis rule of the Makefile refuses RTL without the gate (tests/tcl/clock_gate.test), so that slip never reaches a standby row, and the planted fault of the enable mode is the polarity of CMBUF's foot switch instead (tests/faults/foot_switch_inverted.patch). With the foot switch on en_b the divider conducts in standby, and standby_stopped reads 4.04 uA at typ (`signoff sim` of the standby bench on a patched copy, 2026-12-24).

The routed block of commit 3b729ed missed the target on its own at ff, 105 C and 1.32 V, with 1.04 uA while clk4 ran and 0.72 uA while it was stopped, against 1 uA for the whole macro. To see where that went we gave every cell of the routed netlist its own 0 V supply source in the same scratch decks (200 ps clock edges, 11 fF on each phase, 2026-12-24). With clk4 stopped, the four sg13g2_buf_8 port buffers drew 82 nA each, the three sg13g2_buf_4 clock buffers 40 nA each and the two sg13g2_buf_1 input buffers 21 nA together. The two sg13g2_nor3_2 and the sg13g2_inv_4 that synthesis had upsized drew 43 nA, against 19 nA for the same gates at drive strength 1. The four registers drew 149 nA and the gate 33 nA, and neither can go. The Liberty ranks the buffers the same way (sg13g2_buf_8 leaks 6.3 times as much as sg13g2_buf_1 at typical).

The block's configuration now asks the flow for fewer and smaller cells. DONT_USE_CELLS in flow/punctra_phasegen/config.mk holds every cell above drive strength 1 (`sg13g2_*_2`, `_4`, `_8` and `_16`), which ABC and every resizer step obey, and the 50 ns period needs none of them. BUFFER_PORTS_ARGS = -outputs buffers the phases only, so rst_n and en reach the AND gate and the gate's GATE pin directly. PHASE_BUFFER is sg13g2_buf_1, since each phase drives only the 0.9 fF of a PREDRV input and up to 10 fF of route. CTS still builds its tree, and flow/punctra_phasegen/post_cts.tcl removes the tree's buffers right after, so GCLK drives the four CLK pins directly. The clk4 port still drives only the gate's CLK pin in 6_final.v, and the pins did not move. The cells of the routed block before and after:

| Cell | Use | Commit 3b729ed | Commit 8814e7b |
|---|---|---|---|
| sg13g2_dfrbpq_1 | ring | 4 | 4 |
| sg13g2_slgcp_1 | clock gate | 1 | 1 |
| sg13g2_tielo | gate's SCE | 1 | 1 |
| sg13g2_and2_1 | clear (rst_n and en) | 1 | 1 |
| sg13g2_nor2b_1 | next state | 1 | 1 |
| sg13g2_nor3_2 | next state | 2 | 0 |
| sg13g2_nor3_1 | next state | 0 | 2 |
| sg13g2_inv_4 | next state | 1 | 0 |
| sg13g2_inv_1 | next state | 0 | 1 |
| sg13g2_buf_8 | phase port buffers | 4 | 0 |
| sg13g2_buf_1 | phase port buffers | 0 | 4 |
| sg13g2_buf_4 | clock tree | 3 | 0 |
| sg13g2_buf_1 | rst_n and en input buffers | 2 | 0 |

The standby current of the routed block (`make phasegen-block`) in the same scratch decks, in nA, where "stopped" is clk4 held low. The figures of commit 3b729ed agree with the table above within 2 nA.

| Corner | 20 MHz, 3b729ed | Stopped, 3b729ed | 20 MHz, 8814e7b | Stopped, 8814e7b |
|---|---|---|---|---|
| tt, 27 C, 1.2 V | 239 | 6.95 | 236 | 3.20 |
| ss, −40 C, 1.08 V | 199 | 0.58 | 199 | 0.45 |
| ss, 105 C, 1.08 V | 212 | 14.4 | 203 | 5.96 |
| ff, −40 C, 1.32 V | 296 | 11.5 | 290 | 5.27 |
| ff, 105 C, 1.32 V | 1037 | 715 | 591 | 269 |

At ff, 105 C and 1.32 V the block now leaks 0.27 uA, of which the four port buffers are 45 nA and the rest matches the synthesised netlist (225 nA), and it draws 0.59 uA at 20 MHz. That leaves 0.41 uA of the macro's 1 uA for the leaves and the wiring at that corner.

The phases pay for it in skew and edges. The next-state logic loads ph0 to ph2 with 5.5 to 9.7 fF of pins behind their port buffers (balance_phases.tcl), and ph3 carries only its port, which sg13g2_buf_1 feels much more than sg13g2_buf_8 did, so ph3 now arrives about 50 ps ahead of the others at slow. Without the tree every arrival came 151 to 198 ps earlier at slow and 64 to 86 ps earlier at fast, and `make routed-delays` wrote model/routed_delays.params again. `signoff sim signoff/punctra.toml logic_flow --corner typ` then met every row at commit 4074a48 (2026-12-24) with 0 route violations, setup slack of 39.63 ns at slow and 39.86 ns at fast, hold slack of 0.53 ns at slow and 0.22 ns at fast, a skew of 33.2 ps at slow and 15.45 ps at fast against 47.7 ps, and 0 ps of drift. logic_bench (0 failures in 2655 cycles) and logic_reset (0 unknown outputs) met their rows at typ in the same commit. The edges at the ports are slower too. In scratch OpenROAD reports on the routed blocks with the SDC's 11 fF loads, the port slews at slow were 33 to 47 ps before, and they are now 90 ps falling and 108 ps rising on ph3 and 137 to 175 ps on ph0 to ph2. A scratch ngspice run of PREDRV at ss, 105 C and 1.08 V added 0.32 to 0.36 ps of delay for each ps of input slew, so the slew of ph2 falling against ph3 rising adds roughly 10 ps more to the skew at the switch gates than it did with sg13g2_buf_8. The row reads its 33.2 ps at the ports, without that.

With sg13g2_buf_2 port buffers and the rest unchanged, a scratch run of flow/logic_flow.tcl read 12.2 ps of skew at slow and 6.4 ps at fast, and the block drew 307 nA stopped and 629 nA at 20 MHz at ff, 105 C and 1.32 V. We kept sg13g2_buf_1 for the standby margin, and sg13g2_buf_2 is the step to take if the gap rows of the whole filter need the faster edges. The macro's standby with this block is under Assembled macro. The 1.5 kΩ output resistance of the d_cosim view (spice/punctra_phasegen.spice) was not revisited for the weaker port buffers.

**Specify paths in Icarus.** The kit's cell models make Icarus 13 print "sorry: ifnone with an edge-sensitive path is not supported" 68 times. The compile still succeeds and the models carry zero delays, so make and the benches send Icarus's messages to a log and show it only when the compile fails.

**Reset in the reset test.** The clock runs from time 0, but reset is asserted before the first rising edge. Had the clock ticked first, the next-state logic would have turned x into 0001, and a bit left out of the reset would have held a known value, so the planted case would go uncaught.

**Carriage return in Icarus.** Icarus 13 reads "\r" in a string as a plain r, so the model's parameter reader compares character codes instead.

**Test scratch folders.** Running a .test file alone without -tmpdir lets tcltest make its scratch folders in the working folder, and cleanupTests removed a project folder of the same name (model/). The model tests' scratch folder is now model_test_runs.

**Bus labels of the block.** The first LVS of the block alone failed with "the port ph0 has no label on a drawn shape of the top cell". The flow labels the pins with the bus bits ph[0] to ph[3], and the subcircuit's ports are ph0 to ph3. layout/phasegen_block.py renames those four labels when it copies the GDS to build/layout. Inside the macro the block's labels are no ports, so the macro's LVS does not depend on them.

**A bus port in the routed netlist.** spice/phasegen_cells.tcl first refused 6_final.v with "ports ... do not match the module's (clk4 rst_n ph)", because Yosys splits the ports of the synthesised netlist and the routed netlist declares ph as one bus. The generator now takes the ports from the declarations and expands a bus bit by bit. It also turns the $ of instance names such as ph[0]$_DFF_PN0_ into _, and it leaves out every cell whose kit subcircuit holds no device. tests/tcl/phasegen_cells.test covers both netlists.

**Exit status of KLayout's batch mode.** A script that ends with sys.exit and a message leaves KLayout with status 0, so a GDS with the wrong top cell first went through the make rule. layout/phasegen_block.py raises an exception instead, which gives status 1.

**Routed arrivals after the pins moved.** With the pins on the north and west edges, logic_flow missed its drift row at 9.79 ps against model/routed_delays.params (`signoff sim signoff/punctra.toml logic_flow --corner typ`, 2026-12-23, on the working tree before commit d643452). `make routed-delays` wrote the file again, and the next logic_flow run met every row with 0 ps of drift. Of the model benches that read the file, only model_trim at typ was run again, and it met every row with the held code's band from 79.4 to 81.4 kHz (`signoff sim signoff/punctra.toml model_trim --corner typ --samples 0`, 2026-12-23, commit f322bc5).

## Benches and tools

**Vectors lost between analyses.** A `.control` loop that ran `op` once per trim code lost its result vectors, because each analysis opens a new plot. The trim bench sweeps one code source with `.dc` instead and decodes the bits with B sources in the bench.

**Indexed vectors in echo.** `echo $&rp[$&index]` is not expanded by ngspice. The value is copied into a scalar vector first.

**No CPU time from ngspice.** `rusage` did not print the CPU time in the whole-filter runs. The benches time each ngspice run with bash's `time` keyword instead.

**Parallel ngspice runs in one bench.** The first cut of the parallel runner joined background jobs with `&;`, which bash refuses, so the first `make trim-transistors` stopped before any run. The jobs are now written one per line.

**Parallel sims of one bench.** Two `signoff sim` runs of the same bench share one output folder, which each empties first. We run one `signoff sim` with a list of corners, or give each its own `--out`.

**A variable shared by two steps of the tone deck.** The substitution study let the tone deck take another top level, held in a variable named level. The deck's trim loop used the same name for each bit, so the first decks included a file named 1 and stopped. The top level's variable is now toplevel.

**Repeated times in a written table.** With 20 ps gate ramps ngspice takes time steps under 10 fs next to each breakpoint, and wrdata's default 8 digits printed two equal times, which the tone reader refuses. The tone decks set numdgt to 12.

**Repeated times in the ideal-switch deck.** Read from its own time points, the ideal-switch deck with Cp = 0 stopped the tone reader with "time is not strictly increasing". Without Cp the switch nodes have no capacitance, so ngspice takes steps at each breakpoint that even 15 printed digits cannot tell apart, and it prints one time several times (1195 times in a 150 us run). The values at a repeated time differ in the 14th digit, so the deck's reader keeps the first point of each time and drops the rest.

**The phase generator on standard cells.** The supply current bench needs the phase generator's own current, which d_cosim does not draw. Yosys maps the RTL onto sg13g2_stdcell at typical (`make phasegen-cells`), and spice/phasegen_cells.tcl writes its subcircuit with every cell pin in the order of the kit's SPICE. The top level names only the subcircuit punctra_phasegen, and each deck includes one view of it, the RTL through d_cosim or the standard cells.

**Phase generator bridges.** XSPICE bridges and d_cosim default to 1 ns delays. The bridges and the d_cosim model set 100 ps, and every bench uses the same model line.

**Phase generator not loaded in a clean clone.** The first CI run from a fresh clone (under a temporary folder with capitals in its name) read the closed form 9.2 dB off and left one whole-filter run hanging. ngspice lowercases the d_cosim model line, so Icarus could not open the RTL and the phases never switched. The simulation went on with a warning only. In that state the Icarus thread waits on the simulator's condition variable without the lock it normally holds, which explains the hang. The RTL is now linked into every run folder under a lowercase name, the whole-filter benches fail on the warning, and idd prints no current unless the switch gates switch.

**Operating point of the Cp fixture.** The switch_rsw fixture with every switch open leaves the four plates without a DC path. With rshunt at 1e12 the operating point still fell back to a transient at fast_cold and in every slow_cold mismatch sample, and the whole-filter benches (which now refuse that fallback) failed. rshunt at 1e9 converges at every corner and sample and moves Rsw by less than 0.1 ohm.

**Timestep too small with d_cosim.** A maximum step of 20 ps stopped the phase_gap transient at the first phase handover. Without a maximum step it runs. The whole-filter runs use a 2 ns maximum step without trouble.

**Parallel ngspice inside a command bench.** signoff counts a command bench as one core. Three corners under `-j 3`, each with two tone runs at once, would put six ngspice on three cores. The tuning bench therefore runs its 1 MHz and 5 MHz decks one after the other, which costs about a minute of wall time at each corner. macro_tone is the one bench of the macro's configuration, so its four corners leave four cores free, and it runs its three decks at once.

**A wrong known answer.** The first test of the width from the two ratios used an expected value worked out by hand for ratios of −2 and −4 dB, and it was wrong, so the test failed on correct code. The tests now use poles whose answer is exact by construction (the closed form with and without sharing, and a pole 80 kHz wide placed 10 kHz off f0 on either side).

**A third tone in the coil.** The coil fixture now has three tone sources in each half, and the third stays at 0 V in every one-tone deck. filter_tone and response print the same figures at typ with it as without it, and their waveforms agree within 3 nV (`signoff sim signoff/punctra.toml filter_tone` and `response`, `--corner typ --samples 0`, 2026-12-23).

**Noise of rppd.** The kit's rppd is a compiled Verilog-A model, so we checked that it makes thermal noise in .noise before trusting the estimate. One rppd with 1 pF to ground gives 64.16 uVrms against kT/C = 64.3 uVrms (scratch deck at typ, 2026-12-23).

**Supply in a control block.** `{vdd}` is not a vector inside `.control`. The decks copy it with `.csparam`.

**Measures read as figures.** `meas` in a control block prints `name = value`, which signoff reads as a figure. The phase_gap bench sends its measures to /dev/null and unlets each crossing before it measures again, because a failed measure keeps its old value.

**Reset in Icarus.** With rst_n low from time 0 and no edge, Icarus leaves ph unknown until the first clock edge. Inside d_cosim this does no harm because the bridge starts at 0, but the reset test must assert reset with an edge.

**OUTBUF operating point at slow_cold.** Gmin stepping fails on the CMBUF divider node and source stepping then converges. The figures agree with a transient.

**Positive feedback in the loop bench.** A loop with its inputs swapped starts at −180 degrees. The margin code shifts such a loop by −360 degrees, so its margin comes out negative, and a loop that never crosses 0 dB prints no margin, so the row fails as unmeasured.

**Phase gap of 0 ps from a stuck gate.** The known-answer test of the phase-gap measures holds one gate low and found that the deck printed gap_min_ps = 0 instead of failing: a crossing that ngspice could not measure was simply missing from the arithmetic. Every crossing now starts at −1, a crossing still at −1 afterwards counts as missing, and a run with a missing crossing prints no gap, so its row fails. Note that `<` in a control-block expression is a redirection in ngspice, so the comparisons are written with `lt`.

**Turn-on level under mismatch.** The phase_gap bench finds the switch turn-on level on its own reference transistor, which takes its own mismatch draw. In the five samples at fast_cold (`signoff sim signoff/punctra.toml phase_gap --corner fast_cold --samples 5`, 2026-12-23) that level moved by 9 mV, which moves a gap by about 3 ps because the gates slew at about 3.6 mV/ps rising and 16 mV/ps falling (10 to 90%). The gaps themselves moved by up to 14 ps with the drivers' mismatch.

**Intermodulation at the 2 ns step.** The first linearity run at typ read the third-order products of two tones of 100 mVpp at −64.0 dBc with the 2 ns largest step of the other whole-filter runs, and at −67.3 dBc with 0.2 ns. Between 50 and 100 mVpp the products rose by 2.4 to 2.5 dB per dB of input instead of 3. At 2 ns the outputs also carried −88 dBc at f0 ± 20 kHz, where no odd-order product of the two tones falls, and the input pins carried "products" 106 dB below the tones, so these were ngspice's own error. Scratch runs of the same decks at 0.5 ns read −67.3 dBc, within 0.04 dB of 0.2 ns, with the empty bins near −100 dBc, and at 0.2 ns the products rose by 3.0 dB per dB (2026-12-24). The linearity bench now runs at 0.5 ns and repeats the specified level at 0.2 ns at typ.

**A 0.1 ns step stops at a clock edge.** The same two-tone deck with a largest step of 0.1 ns stopped with "Timestep too small" (a step of 1.25e-22 s) at a clk4 edge, at 2.0 us with a print step of 0.1 ns and at 3.0 us with 0.5 ns. At 0.2 ns it runs through, so 0.2 ns is the smallest step that the benches use.

**Spur at f0 still building up.** The quiet run of supply_spurs reads a differential spur at f0, which lies in the band and builds up from the capacitors' start with the envelope time constant. Read after 16 us it was 1% below the value that later windows approach (scratch readings of the run's own file at typ), so the supply and quiet runs now settle 24 us, six time constants.
