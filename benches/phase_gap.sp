Punctra phase gap at the switch gates, phase generator through drivers into the core

.include $ROOT/spice/punctra_phasegen.spice
.include $ROOT/spice/punctra_wires.spice
.include $ROOT/benches/phase_path.inc

* Vth reference, one switch with its source at VDD/4 and 50 mV across it
xref vth_d vth_g vth_s 0 sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u
vths vth_s 0 {vdd/4}
vthd vth_d 0 {vdd/4+0.05}
vthg vth_g 0 pwl(0 {vdd/4} 850n {vdd/4+0.85})
.csparam vsup={vdd}

.control
shell ln -sf $ROOT/build/rtl/punctra_phasegen.vvp punctra_phasegen.vvp
.endc
.include $ROOT/benches/phase_gap.ctl
.end
