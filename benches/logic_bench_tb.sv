`timescale 1ns / 1ps

// Self-checking bench of the phase generator. The ring is started from each
// of its 16 states and reset at cycles drawn from a fixed seed, and every
// cycle is checked against the ring's rules in the middle of the clock's low
// half. The first failures are reported on "miss:" lines.
module logic_bench_tb;

  localparam real Period = 62.5;
  localparam int Seed = 20260101;
  localparam int StateCycles = 10;
  localparam int Resets = 80;
  localparam int TailCycles = 40;
  localparam int Recovery = 4;
  localparam int ReportLimit = 20;

  logic clk4 = 1'b0;
  logic rst_n = 1'b1;
  logic [3:0] ph;

  punctra_phasegen dut (
      .clk4(clk4),
      .rst_n(rst_n),
      .ph(ph)
  );

  always #(Period / 2) clk4 = ~clk4;

  // Random draws
  integer seed = Seed;

  function automatic int draw(int low, int high);
    int value;
    value = $random(seed);
    if (value < 0) value = -value;
    return low + value % (high - low + 1);
  endfunction

  // Disturbances: a forced state or a reset edge restarts the edge count
  int edges = 0;
  logic from_reset = 1'b1;
  logic started = 1'b0;

  always @(posedge clk4) begin
    if (rst_n) edges <= edges + 1;
  end

  task start_from(input logic [3:0] state);
    force dut.ph = state;
    #1 release dut.ph;
    edges = 0;
    from_reset = 1'b0;
  endtask

  task automatic reset_at(input real offset, input int hold);
    #(offset) rst_n = 1'b0;
    edges = 0;
    from_reset = 1'b1;
    started = 1'b1;
    repeat (hold) @(posedge clk4);
    #(draw(5, 55)) rst_n = 1'b1;
    edges = 0;
  endtask

  // Checks
  int failures = 0;
  int checked_cycles = 0;
  int cycle = 0;
  logic [3:0] previous;
  int previous_edges = -1;

  task automatic miss(input string text);
    failures++;
    if (failures <= ReportLimit) $display("miss: cycle %0d at %0.3f ns: %s, ph = %b", cycle, $realtime, text, ph);
  endtask

  function automatic logic one_hot(input logic [3:0] value);
    return $countones(value) == 1;
  endfunction

  function automatic logic [3:0] after(input logic [3:0] value);
    return {value[2:0], value[3]};
  endfunction

  always @(negedge clk4) begin
    cycle++;
    if (started) begin
      checked_cycles++;
      if ($isunknown(ph)) miss("unknown output");
      else begin
        if ($countones(ph) > 1) miss("more than one phase high");
        if (!rst_n && ph != 4'b0000) miss("a phase high in reset");
        if (from_reset && rst_n && edges == 0 && ph != 4'b0000) miss("a phase high before the first edge after reset");
        if (from_reset && edges == 1 && ph != 4'b0001) miss("ph0 is not the first phase after reset");
        if (edges >= Recovery && !one_hot(ph)) miss("not exactly one phase high a period after a disturbance");
        if (edges >= 2 && previous_edges == edges - 1 && one_hot(previous) && ph != after(previous))
          miss("phase out of order");
      end
    end
    previous = ph;
    previous_edges = edges;
  end

  // Stimulus
  initial begin
    // reset before the first clk4 edge, as at power-up
    reset_at(Period / 4, 4);
    repeat (StateCycles) @(negedge clk4);

    for (int state = 0; state < 16; state++) begin
      #10 start_from(state[3:0]);
      repeat (StateCycles) @(negedge clk4);
    end

    for (int i = 0; i < Resets; i++) begin
      repeat (draw(2, 16)) @(negedge clk4);
      reset_at(draw(1, 60), draw(1, 4));
    end

    repeat (TailCycles) @(negedge clk4);
    #1;
    $display("failures = %0d", failures);
    $display("checked_cycles = %0d", checked_cycles);
    $finish;
  end

endmodule
