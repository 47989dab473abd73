`timescale 1ns/1ps

module sequencer_tb;

  // outputs {header_on, discharge, wl_clamp, prst, iso_n, ready}
  localparam logic [5:0] OUT_OFF      = 6'b011100;
  localparam logic [5:0] OUT_DRAIN    = 6'b101110;
  localparam logic [5:0] OUT_WAKE     = 6'b101100;
  localparam logic [5:0] OUT_ON       = 6'b100011;
  localparam logic [5:0] OUT_ON_PD    = 6'b100010;
  localparam realtime    PERIOD       = 10.0;
  localparam realtime    TIMEOUT      = 2000.0;

  logic clk = 1'b0;
  logic pd  = 1'b1;
  wire  header_on, discharge, wl_clamp, prst, iso_n, ready, clock_enable;

  // the periphery clock gate on VDD
  wire  clk_periphery = clk & clock_enable;

  int failures       = 0;
  int reset_unknowns = 0;

  bit watch_header = 1'b0;
  bit watch_iso    = 1'b0;
  bit watch_gclk   = 1'b0;
  bit watch_gate   = 1'b0;

  realtime ready_rise = -1.0;
  realtime iso_fall   = -1.0;
  realtime release_time;
  realtime edge_time;
  logic [5:0] sampled;

  sequencer dut (
    .clk          (clk),
    .pd           (pd),
    .header_on    (header_on),
    .discharge    (discharge),
    .wl_clamp     (wl_clamp),
    .prst         (prst),
    .iso_n        (iso_n),
    .ready        (ready),
    .clock_enable (clock_enable)
  );

  always #(PERIOD / 2) clk = ~clk;

  function automatic logic [5:0] outputs();
    return {header_on, discharge, wl_clamp, prst, iso_n, ready};
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic check(input string label, input logic [5:0] expected);
    if (outputs() !== expected)
      fail($sformatf("%s: outputs %b, expected %b", label, outputs(), expected));
  endtask

  // edge monitors
  always @(posedge ready) ready_rise = $realtime;
  always @(negedge iso_n) iso_fall   = $realtime;

  always @(header_on)
    if (watch_header && header_on !== 1'b1)
      fail($sformatf("header_on went to %b while it must stay on", header_on));

  always @(iso_n)
    if (watch_iso && iso_n !== 1'b1)
      fail($sformatf("iso_n went to %b in DRAIN", iso_n));

  always @(dut.gclk)
    if (watch_gclk)
      fail($sformatf("gclk moved to %b while stopped in OFF", dut.gclk));

  // periphery clock gate, from the first known state on
  always @(clock_enable)
    if (watch_gate && clk !== 1'b0)
      fail($sformatf("clock_enable went to %b while clk was high", clock_enable));

  always @(posedge clk_periphery)
    if (watch_gate && header_on !== 1'b1)
      fail("a clock edge reached the periphery with the header off");

  always @(posedge clk)
    if (watch_gate && ready === 1'b1 && clock_enable !== 1'b1)
      fail("a clock edge with ready high did not reach the periphery");

  // wait for the falling edge that ends WAKE and check that ready rose exactly there
  task automatic expect_ready_at_falling_edge(input string label);
    ready_rise = -1.0;
    @(negedge clk);
    edge_time = $realtime;
    #1;
    check({label, ", after the falling edge"}, OUT_ON);
    if (ready_rise < edge_time || ready_rise > edge_time + 0.5)
      fail($sformatf("%s: ready rose at %0.3f ns, expected the falling edge at %0.3f ns",
                     label, ready_rise, edge_time));
    else
      $display("%s: ready rose %0.3f ns after pd was released", label, ready_rise - release_time);
  endtask

  initial begin
    // power-up with pd high from an unknown state
    #0.1;
    if (ready !== 1'b0)
      fail($sformatf("ready is %b before the first edge with pd high", ready));
    #(PERIOD / 2 - 0.2);
    if (ready !== 1'b0)
      fail($sformatf("ready is %b just before the first edge", ready));

    repeat (2) @(posedge clk);
    #1;
    sampled = outputs();
    foreach (sampled[bit_index])
      if ($isunknown(sampled[bit_index]))
        reset_unknowns++;
    check("OFF after two edges with pd high", OUT_OFF);
    if (clock_enable !== 1'b0)
      fail($sformatf("clock_enable is %b in OFF", clock_enable));
    watch_gate = 1'b1;

    // clock stays stopped in OFF
    watch_gclk = 1'b1;
    repeat (3) @(posedge clk);
    #0.5;
    check("OFF held", OUT_OFF);
    watch_gclk = 1'b0;

    // wake from OFF, pd released while clk is high
    pd = 1'b0;
    release_time = $realtime;
    @(posedge clk);
    #1;
    check("WAKE edge", OUT_WAKE);
    expect_ready_at_falling_edge("wake while clk high");
    @(posedge clk);
    #1;
    check("ON after wake", OUT_ON);

    // ready falls as soon as pd rises
    @(negedge clk);
    #2;
    watch_header = 1'b1;
    watch_iso    = 1'b1;
    pd = 1'b1;
    #0.1;
    check("pd rises in ON", OUT_ON_PD);

    // one-edge pd pulse: ON, DRAIN, WAKE, ON with the header closed throughout
    @(posedge clk);
    #0.5;
    check("DRAIN after a one-edge pulse", OUT_DRAIN);
    pd = 1'b0;
    release_time = $realtime;
    @(negedge clk);
    #(PERIOD / 2 - 1);
    watch_iso = 1'b0;
    @(posedge clk);
    #1;
    check("WAKE after DRAIN", OUT_WAKE);
    expect_ready_at_falling_edge("one-edge pulse");
    @(posedge clk);
    #1;
    check("ON after the pulse", OUT_ON);
    watch_header = 1'b0;

    // full power-down from ON, iso_n falls on entry to OFF
    @(negedge clk);
    #2;
    pd = 1'b1;
    @(posedge clk);
    #1;
    check("DRAIN on the way down", OUT_DRAIN);
    @(posedge clk);
    edge_time = $realtime;
    #1;
    check("OFF on the way down", OUT_OFF);
    if (iso_fall < edge_time || iso_fall > edge_time + 0.5)
      fail($sformatf("iso_n fell at %0.3f ns, expected the OFF edge at %0.3f ns",
                     iso_fall, edge_time));
    watch_gclk = 1'b1;
    repeat (2) @(posedge clk);
    watch_gclk = 1'b0;

    // wake from OFF, pd released while clk is low
    @(negedge clk);
    #2;
    pd = 1'b0;
    release_time = $realtime;
    @(posedge clk);
    #1;
    check("WAKE edge after a release while clk is low", OUT_WAKE);
    expect_ready_at_falling_edge("wake while clk low");
    @(posedge clk);
    #1;
    check("ON after a release while clk is low", OUT_ON);

    // power-down requested again during WAKE
    @(negedge clk);
    #2;
    pd = 1'b1;
    @(posedge clk);
    @(posedge clk);
    #1;
    check("OFF before a short wake", OUT_OFF);
    pd = 1'b0;
    @(posedge clk);
    #1;
    check("WAKE before a repeated power-down", OUT_WAKE);
    watch_header = 1'b1;
    pd = 1'b1;
    @(negedge clk);
    #1;
    check("end of WAKE with pd high", OUT_ON_PD);
    @(posedge clk);
    #1;
    check("DRAIN from WAKE", OUT_DRAIN);
    watch_header = 1'b0;
    @(posedge clk);
    #1;
    check("OFF from WAKE", OUT_OFF);

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (failures != 0 || reset_unknowns != 0)
      // the figures above carry the verdict; vvp exits 0 after a run that finished
      $display("sequencer testbench failed");
    $finish;
  end

  initial begin
    #TIMEOUT;
    fail("time-out");
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $fatal(1, "sequencer testbench timed out");
  end

endmodule
