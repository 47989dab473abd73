`timescale 1ns/1fs

module model_tb;

  import sram16x16_read_path::*;

  // sequencer states {a, i, h}
  localparam logic [2:0] ON    = 3'b111;
  localparam logic [2:0] DRAIN = 3'b011;
  localparam logic [2:0] OFF   = 3'b000;
  localparam logic [2:0] WAKE  = 3'b101;
  localparam realtime    PERIOD = 10.0;
  localparam int         MAX_CYCLES = 400;

  logic        clk  = 1'b0;
  logic        pd   = 1'b1;
  logic        ce   = 1'b0;
  logic        we   = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din  = '0;
  wire  [15:0] dout;
  wire         ready;

  string       parameter_path;
  int          failures       = 0;
  int          reset_unknowns = 0;
  logic [15:0] stored [16];
  logic [15:0] dout_before;
  realtime     access;
  realtime     edge_time;
  realtime     ready_rise = -1.0;
  bit          watch_dout = 1'b0;
  bit          watch_gclk = 1'b0;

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

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // monitors
  always @(posedge ready) ready_rise = $realtime;

  always @(dout)
    if (watch_dout)
      fail($sformatf("dout changed to %h while it must hold", dout));

  always @(dut.sequencer.gclk)
    if (watch_gclk)
      fail("the sequencer clock moved in OFF with pd high");

  task automatic check_state(input string label, input logic [2:0] state,
                             input logic expected_ready, input logic [15:0] expected_dout);
    if (dut.sequencer.state !== state)
      fail($sformatf("%s: state %b, expected %b", label, dut.sequencer.state, state));
    if (ready !== expected_ready)
      fail($sformatf("%s: ready %b, expected %b", label, ready, expected_ready));
    if (dout !== expected_dout)
      fail($sformatf("%s: dout %h, expected %h", label, dout, expected_dout));
  endtask

  // inputs change half a period ahead of the edge that samples them
  task automatic idle();
    @(negedge clk);
    ce = 1'b0;
    @(posedge clk);
  endtask

  task automatic write_word(input logic [3:0] word, input logic [15:0] data);
    @(negedge clk);
    {ce, we, addr, din} = {1'b1, 1'b1, word, data};
    @(posedge clk);
    if (ready === 1'b1 && pd === 1'b0)
      stored[word] = data;
    #1;
    ce = 1'b0;
  endtask

  // a read, with dout checked just before and just after its access time
  task automatic read_word(input string label, input logic [3:0] word,
                           input logic [15:0] expected);
    @(negedge clk);
    {ce, we, addr} = {1'b1, 1'b0, word};
    dout_before = dout;
    @(posedge clk);
    edge_time = $realtime;
    #1;
    ce = 1'b0;
    #(access - 1.005);
    if (dout !== dout_before)
      fail($sformatf("%s: dout %h before the access time, expected %h still", label, dout, dout_before));
    #0.01;
    if (dout !== expected)
      fail($sformatf("%s: word %0d read as %h %0.3f ns after the edge, expected %h",
                     label, word, dout, $realtime - edge_time, expected));
    watch_dout = 1'b1;
    @(negedge clk);
    #4;
    watch_dout = 1'b0;
  endtask

  task automatic read_all(input string label);
    for (int word = 0; word < 16; word++)
      read_word(label, word[3:0], stored[word]);
  endtask

  // wait for the falling edge that ends WAKE, where ready must rise
  task automatic expect_wake(input string label);
    @(posedge clk);
    #0.5;
    check_state({label, ", WAKE edge"}, WAKE, 1'b0, 16'h0000);
    ready_rise = -1.0;
    @(negedge clk);
    edge_time = $realtime;
    #0.5;
    check_state({label, ", end of WAKE"}, WAKE, 1'b1, 16'h0000);
    if (ready_rise != edge_time)
      fail($sformatf("%s: ready rose at %0.3f ns, expected the falling edge at %0.3f ns",
                     label, ready_rise, edge_time));
    @(posedge clk);
    #0.5;
    check_state({label, ", ON"}, ON, 1'b1, 16'h0000);
  endtask

  // from ON: pd for two edges, dout held in DRAIN and cleared in OFF
  task automatic power_down(input string label);
    @(negedge clk);
    pd = 1'b1;
    #0.1;
    if (ready !== 1'b0)
      fail($sformatf("%s: ready %b with pd high", label, ready));
    dout_before = dout;
    @(posedge clk);
    #0.5;
    check_state({label, ", DRAIN"}, DRAIN, 1'b0, dout_before);
    @(posedge clk);
    #0.5;
    check_state({label, ", OFF"}, OFF, 1'b0, 16'h0000);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "no +params=FILE");
    if (load_parameters(parameter_path) != 0)
      $fatal(1, "bad parameter file %s", parameter_path);
    dut.set_nominal();
    access = access_time_s(sae_time_s()) * 1.0e9;
    if (access <= 1.0 || access >= PERIOD / 2 - 1.0)
      $fatal(1, "access time %0.3f ns is outside the window that the checks assume", access);

    // power-up with pd high from an unknown state
    #0.1;
    if (ready !== 1'b0)
      fail($sformatf("ready is %b before the first edge with pd high", ready));
    repeat (2) @(posedge clk);
    #1;
    foreach (dout[bit_index])
      if ($isunknown(dout[bit_index]))
        reset_unknowns++;
    if ($isunknown(ready))
      reset_unknowns++;
    check_state("OFF after two edges with pd high", OFF, 1'b0, 16'h0000);

    // power-down entry in OFF: pd held, clock stopped, accesses ignored
    watch_gclk = 1'b1;
    write_word(4'd3, 16'hdead);
    repeat (2) @(posedge clk);
    #0.5;
    check_state("OFF held", OFF, 1'b0, 16'h0000);
    watch_gclk = 1'b0;

    // first wake-up, released while clk is high, and an access in WAKE
    @(posedge clk);
    #2;
    pd = 1'b0;
    expect_wake("first wake");
    if (dut.memory[3] !== 16'hxxxx)
      fail("a write in OFF reached the array");

    // every word written, then read from the first edge after ready
    for (int word = 0; word < 16; word++)
      write_word(word[3:0], 16'h1357 * (word + 1) ^ {word[3:0], 12'h0a5});
    read_all("after the first wake");

    // read right after ready, on the way back from a power-down
    power_down("power-down from ON");
    @(negedge clk);
    pd = 1'b0;
    expect_wake("wake released at the falling edge");
    read_word("first read after ready", 4'd9, stored[9]);
    read_all("retention through a power-down");

    // release at several phases of the clock
    for (int phase_index = 0; phase_index < 6; phase_index++) begin
      realtime phase;
      phase = phase_index == 0 ? 0.5 : phase_index == 1 ? 2.5 : phase_index == 2 ? 4.9
            : phase_index == 3 ? 5.1 : phase_index == 4 ? 7.5 : 9.5;
      power_down($sformatf("power-down before a release at %0.1f ns", phase));
      @(posedge clk);
      #(phase);
      pd = 1'b0;
      expect_wake($sformatf("release %0.1f ns after the edge", phase));
      read_word($sformatf("read after a release at %0.1f ns", phase), phase_index[3:0],
                stored[phase_index]);
    end

    // one-edge pd pulse: DRAIN, then WAKE, which clears dout
    read_word("before a one-edge pulse", 4'd12, stored[12]);
    @(negedge clk);
    pd = 1'b1;
    @(posedge clk);
    #0.5;
    check_state("one-edge pulse, DRAIN", DRAIN, 1'b0, stored[12]);
    @(negedge clk);
    pd = 1'b0;
    expect_wake("one-edge pulse");
    read_all("retention through a one-edge pulse");

    // power-down entry in DRAIN: pd drops and rises again inside DRAIN
    @(negedge clk);
    pd = 1'b1;
    @(posedge clk);
    #0.5;
    check_state("pd in DRAIN, DRAIN", DRAIN, 1'b0, dout);
    #2;
    pd = 1'b0;
    #2;
    pd = 1'b1;
    @(posedge clk);
    #0.5;
    check_state("pd in DRAIN, OFF", OFF, 1'b0, 16'h0000);

    // power-down entry in WAKE: DRAIN follows, never ON
    @(negedge clk);
    pd = 1'b0;
    @(posedge clk);
    #0.5;
    check_state("pd in WAKE, WAKE edge", WAKE, 1'b0, 16'h0000);
    pd = 1'b1;
    @(negedge clk);
    #0.5;
    check_state("pd in WAKE, end of WAKE", WAKE, 1'b0, 16'h0000);
    @(posedge clk);
    #0.5;
    check_state("pd in WAKE, DRAIN", DRAIN, 1'b0, 16'h0000);
    @(posedge clk);
    #0.5;
    check_state("pd in WAKE, OFF", OFF, 1'b0, 16'h0000);

    // accesses in WAKE are ignored
    @(negedge clk);
    pd = 1'b0;
    {ce, we, addr, din} = {1'b1, 1'b1, 4'd4, ~stored[4]};
    @(posedge clk);
    #0.5;
    check_state("write in WAKE, WAKE edge", WAKE, 1'b0, 16'h0000);
    @(negedge clk);
    #0.5;
    ce = 1'b0;
    check_state("write in WAKE, end of WAKE", WAKE, 1'b1, 16'h0000);
    @(posedge clk);
    #0.5;
    check_state("write in WAKE, ON", ON, 1'b1, 16'h0000);
    read_word("word written in WAKE", 4'd4, stored[4]);

    // an access at the pd edge is ignored, a write and a read
    @(negedge clk);
    {pd, ce, we, addr, din} = {1'b1, 1'b1, 1'b1, 4'd5, ~stored[5]};
    dout_before = dout;
    @(posedge clk);
    #(access + 0.5);
    check_state("write at the pd edge", DRAIN, 1'b0, dout_before);
    @(negedge clk);
    {pd, ce} = 2'b00;
    expect_wake("after a write at the pd edge");
    read_word("word written at the pd edge", 4'd5, stored[5]);
    @(negedge clk);
    {pd, ce, we, addr} = {1'b1, 1'b1, 1'b0, 4'd6};
    dout_before = dout;
    watch_dout = 1'b1;
    @(posedge clk);
    #(access + 0.5);
    check_state("read at the pd edge", DRAIN, 1'b0, dout_before);
    watch_dout = 1'b0;
    @(negedge clk);
    {pd, ce} = 2'b00;
    expect_wake("after a read at the pd edge");

    // a sense amplifier whose offset is above dv reads its bit inverted
    dut.offset_v[0] = dut.offset_v[0] + 2.0 * dut.dv_v[0] + 1.0;
    read_word("offset above dv", 4'd7, stored[7] ^ 16'h0001);
    dut.set_nominal();
    dut.cell_current_a[15][8] = 0.0;
    dut.offset_v[15] = 1.0e-3;
    read_word("cell without read current", 4'd8, stored[8] ^ 16'h8000);
    dut.set_nominal();
    read_all("after the offset cases");

    if (dut.model_errors != 0)
      fail($sformatf("%0d errors in the model", dut.model_errors));
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures != 0 || reset_unknowns != 0)
      // the figures above carry the verdict; vvp exits 0 after a run that finished
      $display("model testbench failed");
    $finish;
  end

  initial begin
    repeat (MAX_CYCLES) @(posedge clk);
    fail("more cycles than the sequence needs");
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $fatal(1, "model testbench did not finish");
  end

endmodule
