* Punctra top level: 4-path switched-RC bandpass filter macro
* The deck includes one view of punctra_phasegen: the RTL through d_cosim
* (punctra_phasegen.spice) or the standard cells (make phasegen-cells).

.subckt punctra inp inn outp outn vcm clk4 rst_n en trim4 trim3 trim2 trim1 trim0 ibias vdd vss

* signal path
xrtrim inp inn a b trim4 trim3 trim2 trim1 trim0 vdd vss punctra_rtrim
xcore a b phd0 phd1 phd2 phd3 vdd vss punctra_core
xoutp a outp bias en vdd vss punctra_outbuf
xoutn b outn bias en vdd vss punctra_outbuf

* phases
xphasegen clk4 rst_n en ph0 ph1 ph2 ph3 vdd vss punctra_phasegen
xpredrv0 ph0 phd0 vdd vss punctra_predrv
xpredrv1 ph1 phd1 vdd vss punctra_predrv
xpredrv2 ph2 phd2 vdd vss punctra_predrv
xpredrv3 ph3 phd3 vdd vss punctra_predrv

* common mode, sensed at the pin, and the bias line switched from the ibias pin
xcmbuf vcm vcm ibias bias en vdd vss punctra_cmbuf
.ends
