// Black box of the Punctra macro for a chip's netlist, with the LEF view's pin names
(* blackbox *)
module punctra (
    inout  wire       inp,
    inout  wire       inn,
    output wire       outp,
    output wire       outn,
    inout  wire       vcm,
    input  wire       clk4,
    input  wire       rst_n,
    input  wire       en,
    input  wire       trim4,
    input  wire       trim3,
    input  wire       trim2,
    input  wire       trim1,
    input  wire       trim0,
    inout  wire       ibias,
    inout  wire       vdd,
    inout  wire       vss
);
endmodule
