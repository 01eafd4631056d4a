# SPICE of the phase generator's gate-level netlists, synthesised and routed
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set generator [file join $here .. .. spice phasegen_cells.tcl]
set ports "clk4 rst_n en ph0 ph1 vdd vss"

# Five kit cells, one of them fill without devices
set kit [join {
    {.subckt sg13g2_buf_8 X A VDD VSS}
    {XN0 X A VSS VSS sg13_lv_nmos w=1u l=130n}
    {.ends}
    {.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B}
    {+ VDD VSS}
    {XN1 Q D VSS VSS sg13_lv_nmos w=1u l=130n}
    {.ends}
    {.subckt sg13g2_slgcp_1 GCLK CLK GATE SCE VDD VSS}
    {XN2 GCLK CLK VSS VSS sg13_lv_nmos w=1u l=130n}
    {.ends}
    {.subckt sg13g2_tielo L_LO VDD VSS}
    {XN3 L_LO VDD VSS VSS sg13_lv_nmos w=1u l=130n}
    {.ends}
    {.subckt sg13g2_fill_2 VDD VSS}
    {.ends}
} \n]\n

# As the flow writes it: a bus port, escaped names, the clock gate and fill
set routed [join {
    {module top (clk4, en, rst_n, ph);}
    { input clk4;}
    { input en;}
    { input rst_n;}
    { output [1:0] ph;}
    { wire net;}
    { wire net1;}
    { wire clk_gated;}
    { wire \ph_next[0] ;}
    { sg13g2_slgcp_1 clock_gate (.GATE(en),}
    {    .SCE(net),}
    {    .CLK(clk4),}
    {    .GCLK(clk_gated));}
    { sg13g2_tielo clock_gate_1 (.L_LO(net));}
    { sg13g2_dfrbpq_1 \ph[0]$_DFF_PN0_  (.RESET_B(rst_n),}
    {    .D(\ph_next[0] ),}
    {    .Q(net1),}
    {    .CLK(clk_gated));}
    { sg13g2_buf_8 output2 (.A(net1),}
    {    .X(ph[0]));}
    { sg13g2_buf_8 output3 (.A(net1),}
    {    .X(ph[1]));}
    { sg13g2_fill_2 FILLER_0_0 ();}
    {endmodule}
} \n]\n

# As Yosys writes it after splitnets -ports
set synthesised [join {
    {module top(clk4, rst_n, en, \ph[0] , \ph[1] );}
    {  input clk4;}
    {  input rst_n;}
    {  input en;}
    {  output \ph[0] ;}
    {  output \ph[1] ;}
    {  sg13g2_tielo _0_ (.L_LO(_3_));}
    {  sg13g2_slgcp_1 clock_gate (.CLK(clk4), .GATE(en), .GCLK(clk_gated), .SCE(_3_));}
    {  sg13g2_dfrbpq_1 _1_ (.CLK(clk_gated), .D(\ph[1] ), .Q(\ph[0] ), .RESET_B(rst_n));}
    {  sg13g2_buf_8 _2_ (.A(\ph[0] ), .X(\ph[1] ));}
    {endmodule}
} \n]\n

# Runs the generator and returns its exit status and the lines of the subcircuit
proc generate {netlist ports} {
    set cells [makeFile $::kit kit.spice]
    set verilog [makeFile $netlist top.v]
    set out [file join [temporaryDirectory] top.spice]
    set status [catch {exec tclsh $::generator $verilog $cells $out top $ports 2>@1} output]
    set lines {}
    if {$status == 0} {
        foreach line [split [viewFile top.spice] \n] {
            if {![string match {\**} $line]} { lappend lines $line }
        }
        removeFile top.spice
    }
    removeFile kit.spice
    removeFile top.v
    return [list $status $lines $output]
}

test phasegen-cells-1.1 {routed netlist: bus bits, escaped names, no fill} -body {
    lrange [generate $routed $ports] 0 1
} -result {0 {{.subckt top clk4 rst_n en ph0 ph1 vdd vss} {xclock_gate clk_gated clk4 en net vdd vss sg13g2_slgcp_1} {xclock_gate_1 net vdd vss sg13g2_tielo} {xph_0__DFF_PN0_ net1 clk_gated ph_next_0 rst_n vdd vss sg13g2_dfrbpq_1} {xoutput2 ph0 net1 vdd vss sg13g2_buf_8} {xoutput3 ph1 net1 vdd vss sg13g2_buf_8} .ends}}

test phasegen-cells-1.2 {synthesised netlist with split ports} -body {
    lrange [generate $synthesised $ports] 0 1
} -result {0 {{.subckt top clk4 rst_n en ph0 ph1 vdd vss} {x_0_ _3_ vdd vss sg13g2_tielo} {xclock_gate clk_gated clk4 en _3_ vdd vss sg13g2_slgcp_1} {x_1_ ph0 clk_gated ph1 rst_n vdd vss sg13g2_dfrbpq_1} {x_2_ ph1 ph0 vdd vss sg13g2_buf_8} .ends}}

test phasegen-cells-2.1 {a port missing from the list fails} -body {
    lassign [generate $routed "clk4 rst_n ph0 ph1 vdd vss"] status - output
    list $status [string match {*do not match the module's*} $output]
} -result {1 1}

test phasegen-cells-2.2 {a cell outside the kit fails} -body {
    lassign [generate [string map {sg13g2_buf_8 sg13g2_buf_16} $routed] $ports] status - output
    list $status [string match {*sg13g2_buf_16 is not in*} $output]
} -result {1 1}

cleanupTests
