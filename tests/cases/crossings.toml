# Crossings of the specified ranges for the block benches (make crossings)
kind = "models"
kit = "ihp-sg13g2"
[models]
no_liberty = "crossing runs of the block benches, made outside CI"

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "slow_cold_high"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_low_passives"
process = "ss"
vdd = 1.08
temp = 105
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_high_passives"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[library]
cells = ["punctra_rtrim", "punctra_core", "punctra_predrv", "punctra_cmbuf", "punctra_outbuf"]
schematic = "build/netlist/{cell}.spice"
layout = "build/layout/{cell}.gds"
extracted = "build/extracted_merged/{cell}.spice"

[spice]
options = "reltol=1e-4 method=gear"

# Whole filter

[[bench]]
name = "filter_tone"
command = "tclsh benches/filter_tone.tcl"
cell = ["punctra_rtrim", "punctra_core", "punctra_predrv", "punctra_cmbuf", "punctra_outbuf"]
minutes = 30

[[bench]]
name = "response"
command = "tclsh benches/response.tcl"
cell = ["punctra_rtrim", "punctra_core", "punctra_predrv", "punctra_cmbuf", "punctra_outbuf"]
minutes = 30

[[bench]]
name = "idd"
deck = "benches/idd.sp"

# Blocks

[[bench]]
name = "cmbuf_loop"
deck = "benches/cmbuf_loop.sp"
post = "tclsh benches/cmbuf_margin.tcl"

[[bench]]
name = "rtrim"
deck = "benches/rtrim.sp"

[[bench]]
name = "switch_rsw"
deck = "benches/switch_rsw.sp"

[[bench]]
name = "phase_gap"
deck = "benches/phase_gap.sp"

[[bench]]
name = "outbuf"
deck = "benches/outbuf.sp"

# Block rows of the project

[[bench]]
name = "trim_transistors"
command = "tclsh benches/trim_transistors.tcl"
cell = ["punctra_rtrim", "punctra_core", "punctra_predrv", "punctra_cmbuf", "punctra_outbuf"]
minutes = 60

