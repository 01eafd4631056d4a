* Punctra phase generator: RTL in Icarus through d_cosim

* The bench defines the model punctra_phasegen_rtl (d_cosim, simulation="ivlng").
* Vectors are big-endian: input [clk4 rst_n en] follows the module's port order,
* and output [ph3 ph2 ph1 ph0] starts at the top bit of ph[3:0].
.subckt punctra_phasegen clk4 rst_n en ph0 ph1 ph2 ph3 vdd vss

* input buffers
aclk [%vd(clk4 vss) %vd(rst_n vss) %vd(en vss)] [clk4_d rst_n_d en_d] punctra_phasegen_in
.model punctra_phasegen_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* ring
acore [clk4_d rst_n_d en_d] [ph3_d ph2_d ph1_d ph0_d] punctra_phasegen_rtl

* output stages
aout [ph0_d ph1_d ph2_d ph3_d] [%vd(ph0_s vss) %vd(ph1_s vss) %vd(ph2_s vss) %vd(ph3_s vss)] punctra_phasegen_out
.model punctra_phasegen_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p

* Standard-cell output resistance, a model and not a drawn resistor.
rout0 ph0_s ph0 1.5k
rout1 ph1_s ph1 1.5k
rout2 ph2_s ph2 1.5k
rout3 ph3_s ph3 1.5k

.ends
