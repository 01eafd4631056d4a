Punctra standby current, whole filter with the phase generator on standard cells
.include $ROOT/build/netlist/punctra_wired.spice
.include $ROOT/build/phasegen/punctra_phasegen_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/coil.inc
.include $ROOT/benches/standby.inc
.ic v(xdut.xcore.top0)={vdd/4} v(xdut.xcore.top1)={vdd/4} v(xdut.xcore.top2)={vdd/4} v(xdut.xcore.top3)={vdd/4}
.end
