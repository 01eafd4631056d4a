# Routed phase generator for the macro, in KLayout's batch mode (make phasegen-block)
import re

import pya

# KLayout's batch mode exits with 0 after sys.exit, so every failure raises.
layout = pya.Layout()
layout.read(flow_gds)
tops = [cell.name for cell in layout.top_cells()]
if tops != ["punctra_phasegen"]:
    raise RuntimeError("%s has top cells %s, expected punctra_phasegen" % (flow_gds, tops))
top = layout.top_cell()

# The flow labels the bus bits ph[0] to ph[3], and the subcircuit's ports are
# ph0 to ph3, so the labels are renamed for LVS of the block alone.
labels = set()
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        match = re.fullmatch(r"ph\[(\d)\]", shape.text_string)
        if match:
            shape.text_string = "ph" + match.group(1)
        labels.add(shape.text_string)

missing = {"clk4", "rst_n", "en", "ph0", "ph1", "ph2", "ph3", "VDD", "VSS"} - labels
if missing:
    raise RuntimeError("%s has no label %s" % (flow_gds, " ".join(sorted(missing))))

layout.write(block_gds)
