* Punctra wiring between the drawn core and the blocks not yet drawn (estimates)
.subckt punctra_wires a b phd0 phd1 phd2 phd3 vss

* a and b: core edge to RTRIM and to the output followers
cwa a vss 50f
cwb b vss 50f

* phd: PREDRV outputs into the drivers at the array centre
cwphd0 phd0 vss 20f
cwphd1 phd1 vss 20f
cwphd2 phd2 vss 20f
cwphd3 phd3 vss 20f
.ends
