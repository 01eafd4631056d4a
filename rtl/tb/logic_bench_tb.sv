`timescale 1ns / 1ps

// Self-checking bench of the phase generator around the filter model
module logic_bench_tb;

  localparam real Period = 62.5;
  localparam int Seed = 17;
  localparam int StateCycles = 10;
  localparam int Resets = 80;
  localparam int Standbys = 80;
  localparam int EdgeWindowPs = 25;
  localparam int Recovery = 4;
  localparam int ReportLimit = 20;
  localparam real SettleTime = 30e3;
  localparam int WindowPeriods = 40;
  localparam real GainLowDb = -3.5;
  localparam real GainHighDb = 0.0;

  logic clk4 = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic [3:0] ph;

  punctra_phasegen dut (
      .clk4(clk4),
      .rst_n(rst_n),
      .en(en),
      .ph(ph)
  );

  // The model takes at most two neighbouring phases at once and stops on
  // anything else. Such a state is already a failure of the ring, so the
  // model sees every switch open while it lasts. This is a procedural block
  // because a continuous assignment let the raw state through for a delta
  // cycle, and the model's transport delays kept that glitch as a closed switch.
  logic [3:0] model_ph = 4'b0000;

  always @(ph) begin
    if ($isunknown(ph) || $countones(ph) > 2 || (ph[0] && ph[2]) || (ph[1] && ph[3])) model_ph = 4'b0000;
    else model_ph = ph;
  end

  punctra_model model (.ph(model_ph));

  always #(Period / 2) clk4 = ~clk4;

  // Random draws
  integer seed = Seed;

  function automatic int draw(int low, int high);
    int value;
    value = $random(seed);
    if (value < 0) value = -value;
    return low + value % (high - low + 1);
  endfunction

  // Disturbances: a forced state, a reset edge or a standby restarts the edge count
  int edges = 0;
  logic from_reset = 1'b1;
  logic forced = 1'b0;
  logic started = 1'b0;
  logic waiting_start = 1'b0;
  real release_time = 0.0;

  always @(posedge clk4) begin
    if (rst_n && en) edges <= edges + 1;
    forced <= 1'b0;
  end

  task start_from(input logic [3:0] state);
    forced = 1'b1;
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

  // en falls at any instant and rises within EdgeWindowPs of a rising clk4
  // edge, on either side. Every other standby also pulses rst_n, which must
  // not start the ring while en is low.
  task automatic standby(input real offset, input int hold, input logic pulse_reset, input int release_ps);
    #(offset) en = 1'b0;
    edges = 0;
    from_reset = 1'b0;
    waiting_start = 1'b0;
    if (pulse_reset) begin
      @(negedge clk4) rst_n = 1'b0;
      @(negedge clk4) rst_n = 1'b1;
    end
    repeat (hold) @(negedge clk4);
    #(Period / 2 + release_ps * 1e-3) en = 1'b1;
    release_time = $realtime;
    edges = 0;
    waiting_start = 1'b1;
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

  // At every change of the outputs. Clearing on en is asynchronous, and en
  // can fall on a clock edge, so the outputs are held low from 1 ps after the fall.
  real fall_time = -1.0;

  always @(negedge en) begin
    fall_time = $realtime;
    #0.001;
    if (started && ph !== 4'b0000) miss("a phase still high 1 ps after en fell");
  end

  always @(ph) begin
    if (started && !$isunknown(ph)) begin
      if (!forced && $countones(ph) > 1) miss("more than one phase high at a change");
      if (en === 1'b0 && $realtime > fall_time && ph != 4'b0000) miss("a phase rose while en was low");
      if (waiting_start && ph != 4'b0000) begin
        if (ph != 4'b0001) miss("ph0 is not the first phase after en rose");
        if ($realtime - release_time > 2 * Period) miss("ph0 later than two cycles after en rose");
        waiting_start = 1'b0;
      end
    end
  end

  // every cycle, in the middle of the clock's low half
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
        if (!en && ph != 4'b0000) miss("a phase high while en is low");
        if (waiting_start && $realtime - release_time > 2 * Period) miss("no phase two cycles after en rose");
        if (edges >= Recovery && !one_hot(ph)) miss("not exactly one phase high a period after a disturbance");
        if (edges >= 2 && previous_edges == edges - 1 && one_hot(previous) && ph != after(previous))
          miss("phase out of order");
      end
    end
    previous = ph;
    previous_edges = edges;
  end

  // Tone and sample step from the model's own parameter file
  real f0 = 0.0;
  real sample_step = 0.0;

  initial begin
    string path, name;
    integer file, count;
    real value, amplitude, phase;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%s", name) == 1) begin
      if (name == "tone") count = $fscanf(file, "%f %f %f", amplitude, f0, phase);
      else begin
        count = $fscanf(file, "%f", value);
        if (name == "sample_step") sample_step = value;
      end
    end
    $fclose(file);
    if (f0 <= 0.0 || sample_step <= 0.0) $fatal(1, "%s gives no tone or no sample_step", path);
  end

  // Coherent DFT at f0 of va - vb and of vin over whole periods
  logic collecting = 1'b0;
  int window = 0;
  int window_samples = 0;
  real last_sample;
  real output_re = 0.0, output_im = 0.0, input_re = 0.0, input_im = 0.0;

  always @(model.sampled) begin
    if (collecting && window_samples < window) begin
      real angle, difference;
      if (window_samples > 0 && ($realtime - last_sample - sample_step * 1e9) ** 2 > 1e-6)
        miss("model sample off its step");
      angle = 2.0 * 3.141592653589793 * f0 * $realtime * 1e-9;
      difference = model.va - model.vb;
      output_re += difference * $cos(angle);
      output_im -= difference * $sin(angle);
      input_re += model.vin * $cos(angle);
      input_im -= model.vin * $sin(angle);
      last_sample = $realtime;
      window_samples++;
    end
  end

  task automatic check_in_band();
    real samples, gain_db;
    samples = WindowPeriods / (f0 * sample_step);
    window = $rtoi(samples + 0.5);
    if ((samples - window) ** 2 > 1e-6) miss("the sample step does not divide the f0 period");
    #(SettleTime) collecting = 1'b1;
    wait (window_samples == window);
    gain_db = 10.0 * $log10((output_re ** 2 + output_im ** 2) / (input_re ** 2 + input_im ** 2));
    $display("gain_f0_db = %.4f", gain_db);
    if (!(gain_db >= GainLowDb && gain_db <= GainHighDb)) miss("gain at f0 out of band");
  endtask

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

    for (int i = 0; i < Standbys; i++) begin
      repeat (draw(2, 16)) @(negedge clk4);
      standby(draw(0, 62499) * 1e-3, draw(1, 4), i % 2, draw(-EdgeWindowPs, EdgeWindowPs));
    end

    check_in_band();
    @(negedge clk4);
    #1;
    $display("failures = %0d", failures);
    $display("checked_cycles = %0d", checked_cycles);
    $finish;
  end

endmodule
