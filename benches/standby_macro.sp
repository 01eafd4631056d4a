Punctra standby current, whole macro extracted with the phase generator in transistors
.include $ROOT/benches/coil.inc
.include $ROOT/benches/standby.inc
.end
