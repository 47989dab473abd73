`timescale 1ns/1fs

module model_run;

  import sram16x16_read_path::*;

  localparam realtime PERIOD = 10.0;

  logic        clk = 1'b0;
  logic        pd  = 1'b1;
  logic        ce  = 1'b0;
  logic        we  = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din  = '0;
  wire  [15:0] dout;
  wire         ready;

  string   parameter_path;
  int      reads = 0;
  int      seed  = 1;
  int      errors = 0;
  realtime edge_time;
  realtime last_change = -1.0;
  real     access_ns;
  real     dv_mv;

  sram16x16 dut (
    .clk   (clk),
    .pd    (pd),
    .ce    (ce),
    .we    (we),
    .addr  (addr),
    .din   (din),
    .dout  (dout),
    .ready (ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(dout) last_change = $realtime;

  task automatic fail(input string message);
    errors++;
    $display("model error at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic write_word(input logic [3:0] word, input logic [15:0] data);
    @(negedge clk);
    {ce, we, addr, din} = {1'b1, 1'b1, word, data};
    @(posedge clk);
    @(negedge clk);
    ce = 1'b0;
  endtask

  // one read, returning the time from the edge to the last dout change
  task automatic read_word(input logic [3:0] word, input logic [15:0] expected,
                           output real settle_ns);
    @(negedge clk);
    {ce, we, addr} = {1'b1, 1'b0, word};
    @(posedge clk);
    edge_time = $realtime;
    last_change = -1.0;
    @(negedge clk);
    ce = 1'b0;
    @(posedge clk);
    if (dout !== expected)
      fail($sformatf("word %0d read as %h, expected %h", word, dout, expected));
    if (last_change < edge_time)
      fail($sformatf("no dout transition after the read of word %0d", word));
    settle_ns = last_change - edge_time;
  endtask

  task automatic monte_carlo(input int count, input int seed_value);
    real sae_s, dv_v, sum, sum_squares, mean, sigma, rate, upper;
    int failures = 0;

    seed_random(seed_value);
    sae_s = sae_time_s();
    sum = 0.0;
    sum_squares = 0.0;
    for (int read = 0; read < count; read++) begin
      dv_v = bitline_dv_v(draw_cell_current_a(), sae_s);
      if (!sense_correct(dv_v, draw_offset_v()))
        failures++;
      sum += dv_v;
      sum_squares += dv_v * dv_v;
    end

    mean = sum / count;
    sigma = sum_squares / count - mean * mean;
    sigma = sigma > 0.0 ? $sqrt(sigma) : 0.0;
    rate = real'(failures) / count;
    if (failures == 0)
      upper = 3.0 / count;
    else
      upper = rate + 1.6449 * $sqrt(rate * (1.0 - rate) / count);
    if (upper > 1.0)
      upper = 1.0;
    if (sigma == 0.0 && value[SA_OFFSET_SIGMA] == 0.0)
      fail("no spread in dv or offset, so the margin in sigma is undefined");

    $display("reads = %0d", count);
    $display("read_failures = %0d", failures);
    $display("read_fail_log10_upper = %0.6g", $log10(upper));
    $display("read_margin_sigma = %0.6g",
             (mean - value[SA_OFFSET_MEAN]) / $sqrt(sigma * sigma + value[SA_OFFSET_SIGMA] ** 2));
  endtask

  initial begin
    real settle_rise_ns, settle_fall_ns;

    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "model error: no +params=FILE");
    void'($value$plusargs("reads=%d", reads));
    void'($value$plusargs("seed=%d", seed));
    if (load_parameters(parameter_path) != 0)
      $fatal(1, "model error: bad parameter file %s", parameter_path);
    dut.set_nominal();

    // power-up with pd high for two edges, then the wake-up
    repeat (2) @(posedge clk);
    @(negedge clk);
    pd = 1'b0;
    repeat (4) @(posedge clk);
    if (ready !== 1'b1)
      fail("ready did not rise after the wake-up");

    // every bit rises, then falls
    write_word(4'd5, 16'hffff);
    write_word(4'd10, 16'h0000);
    read_word(4'd5, 16'hffff, settle_rise_ns);
    read_word(4'd10, 16'h0000, settle_fall_ns);
    access_ns = settle_rise_ns > settle_fall_ns ? settle_rise_ns : settle_fall_ns;
    dv_mv = dut.dv_v[0] * 1.0e3;

    if ($abs(access_ns - access_time_s(sae_time_s()) * 1.0e9) > 1.0e-3)
      fail($sformatf("dout settled at %0.6f ns, the read path equations give %0.6f ns",
                     access_ns, access_time_s(sae_time_s()) * 1.0e9));
    if (dut.model_errors != 0)
      fail($sformatf("%0d errors in the model", dut.model_errors));
    if (errors != 0)
      $fatal(1, "model error: %0d failures in the nominal read", errors);

    $display("model_access_ns = %0.6g", access_ns);
    $display("model_dv_mv = %0.6g", dv_mv);

    if (reads > 0)
      monte_carlo(reads, seed);
    if (errors != 0)
      $fatal(1, "model error: %0d failures", errors);
    $finish;
  end

endmodule
