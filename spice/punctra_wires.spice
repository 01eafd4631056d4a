* Punctra wiring between the leaves, generated from the macro's extraction by spice/wires.tcl (make wires). Do not edit.
.subckt punctra_wires a b phd0 phd1 phd2 phd3 ph0 ph1 ph2 ph3 outp outn vss
cwab a b 0.44f
cwa a vss 2.97f
cwb b vss 2.82f
cwphd0 phd0 vss 8.12f
cwphd1 phd1 vss 11.04f
cwphd2 phd2 vss 11.84f
cwphd3 phd3 vss 9.00f
cwph0 ph0 vss 10.75f
cwph1 ph1 vss 11.30f
cwph2 ph2 vss 12.53f
cwph3 ph3 vss 4.93f
cwoutp outp vss 14.51f
cwoutn outn vss 15.42f
.ends
