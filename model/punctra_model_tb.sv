`timescale 1ns / 1fs

// Top of the model benches, with the RTL phase generator driving the model
module punctra_model_tb;

  localparam real FirstEdge = 5e-9;

  logic clk4 = 1'b0;
  logic rst_n;
  logic en = 1'b1;
  logic [3:0] ph;
  real f0;
  real reset_release = 2e-9;

  punctra_phasegen #(.N(4)) phasegen (
      .clk4(clk4),
      .rst_n(rst_n),
      .en(en),
      .ph(ph)
  );

  punctra_model model (.ph(ph));

  function automatic real plusarg_number(string name, real fallback, bit needed);
    string text, rest;
    real value;
    if (!$value$plusargs({name, "=%s"}, text)) begin
      if (needed) $fatal(1, "punctra_model_tb: give +%s=VALUE", name);
      return fallback;
    end
    if ($sscanf(text, "%g%s", value, rest) != 1)
      $fatal(1, "punctra_model_tb: +%s=%s is not a number", name, text);
    return value;
  endfunction

  // Reset
  initial begin
    reset_release = plusarg_number("reset", reset_release, 0);
    if (reset_release < 0) $fatal(1, "punctra_model_tb: +reset must not be negative");

    // The #0 lets the phase generator wait on its reset first, because
    // without an edge Icarus leaves ph unknown until the first clock.
    #0 rst_n = 1'b0;
    if (reset_release * 1e9 > $realtime) #(reset_release * 1e9 - $realtime);
    rst_n = 1'b1;
  end

  // Clock at 4 f0, edges from absolute times so that they do not drift
  initial begin
    real period, rise;
    f0 = plusarg_number("f0", 0.0, 1);
    if (f0 <= 0) $fatal(1, "punctra_model_tb: +f0 must be positive");
    period = 1e9 / (4.0 * f0);
    for (int n = 0;; n++) begin
      rise = FirstEdge * 1e9 + n * period;
      #(rise - $realtime) clk4 = 1'b1;
      #(rise + 0.5 * period - $realtime) clk4 = 1'b0;
    end
  end

endmodule
