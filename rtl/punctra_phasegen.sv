`timescale 1ns / 1ps

// This one-hot ring of N registers is the phase generator of the N-path filter.
// Clocked by clk4, it holds exactly one phase high for one clock period each, in
// the order 0, 1, ..., N-1, and the next state is decoded from the lowest set bit,
// so zero or several set bits (after a runt clock edge) become a single phase
// again at the next edge. The kit's clock gate stops clk4 at the input while en
// is low, and en low or rst_n low clears the ring asynchronously. A cleared ring
// starts with ph[0] at the first clock edge that passes the gate.
module punctra_phasegen #(
    parameter int N = 4
) (
    input  logic         clk4,
    input  logic         rst_n,
    input  logic         en,
    output logic [N-1:0] ph
);

  logic clk_gated;
  logic clear_n;
  logic [N-1:0] ph_next;

  // The gate must sit on the port itself, ahead of any clock buffer, because a
  // buffer there would still toggle in standby.
  sg13g2_slgcp_1 clock_gate (
      .GCLK(clk_gated),
      .GATE(en),
      .CLK (clk4),
      .SCE (1'b0)
  );

  assign clear_n = rst_n & en;

  // advance the lowest set bit, restart at ph[0] from all zeros
  always_comb begin
    ph_next = '0;
    ph_next[0] = 1'b1;
    for (int i = N - 1; i >= 0; i--) begin
      if (ph[i]) begin
        ph_next = '0;
        ph_next[(i + 1) % N] = 1'b1;
      end
    end
  end

  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) ph <= '0;
    else ph <= ph_next;
  end

endmodule
