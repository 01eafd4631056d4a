`timescale 1ns / 1ps

// Reset test of the phase generator: x and z outputs from the first clearing edge on
module logic_reset_tb;

  localparam real Period = 62.5;
  localparam int PowerUpCycles = 8;
  localparam int RunCycles = 40;
  localparam int ResetCycles = 3;

  logic clk4 = 1'b0;
  logic clear_n = 1'b1;
  logic [3:0] ph, ph_standby;
  logic watching = 1'b0;
  int unknown_outputs = 0;
  int samples = 0;
  int checked_cycles = 0;

  // One ring is cleared by rst_n and the other by en, from the same edges
  punctra_phasegen dut (
      .clk4(clk4),
      .rst_n(clear_n),
      .en(1'b1),
      .ph(ph)
  );

  punctra_phasegen dut_standby (
      .clk4(clk4),
      .rst_n(1'b1),
      .en(clear_n),
      .ph(ph_standby)
  );

  always #(Period / 2) clk4 = ~clk4;

  task automatic sample();
    for (int i = 0; i < 4; i++) begin
      if (ph[i] === 1'bx || ph[i] === 1'bz) unknown_outputs++;
      if (ph_standby[i] === 1'bx || ph_standby[i] === 1'bz) unknown_outputs++;
    end
    samples++;
  endtask

  // sample in the middle of each cycle, away from the edges
  always @(negedge clk4) begin
    if (watching) begin
      sample();
      checked_cycles++;
    end
  end

  // a change to x or z between samples counts too
  always @(ph or ph_standby) begin
    if (watching && ($isunknown(ph) || $isunknown(ph_standby))) sample();
  end

  // clearing edge, held for CYCLES, then the rings run
  task automatic pulse_clear(int cycles);
    #(Period / 4);
    clear_n = 1'b0;
    watching = 1'b1;
    #1 sample();
    repeat (cycles) @(negedge clk4);
    clear_n = 1'b1;
    #1 sample();
    repeat (RunCycles) @(negedge clk4);
  endtask

  initial begin
    // rst_n and en fall before the first rising clk4 edge, while the registers
    // still hold Icarus's power-up x. A bit that the clear misses stays x and
    // is counted.
    pulse_clear(PowerUpCycles);

    // again while the rings run
    pulse_clear(ResetCycles);

    #1;
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("samples = %0d", samples);
    $display("checked_cycles = %0d", checked_cycles);
    $finish;
  end

endmodule
