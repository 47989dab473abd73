module sequencer (
  input  logic clk,
  input  logic pd,
  output logic header_on,
  output logic discharge,
  output logic wl_clamp,
  output logic prst,
  output logic iso_n,
  output logic ready,
  output logic clock_enable
);

  // state codes {a, i, h}
  localparam logic [2:0] ON    = 3'b111;
  localparam logic [2:0] DRAIN = 3'b011;
  localparam logic [2:0] OFF   = 3'b000;
  localparam logic [2:0] WAKE  = 3'b101;

  logic a, i, h, n, pd_prev;
  logic [2:0] state, state_next;
  logic off, stop, gclk, on;

  assign state = {a, i, h};

  // clock gate
  assign off  = (state == OFF);
  assign stop = off & pd;

  sequencer_clock_gate clock_gate (
    .clk  (clk),
    .stop (stop),
    .gclk (gclk)
  );

  // next state
  always_comb begin
    if (pd && pd_prev)
      state_next = OFF;
    else
      case (state)
        ON:      state_next = pd ? DRAIN : ON;
        DRAIN:   state_next = pd ? OFF : WAKE;
        OFF:     state_next = pd ? OFF : WAKE;
        WAKE:    state_next = pd ? DRAIN : ON;
        default: state_next = OFF;
      endcase
  end

  always_ff @(posedge gclk) begin
    {a, i, h} <= state_next;
    pd_prev   <= pd;
  end

  // wake completes at the falling edge
  always_ff @(negedge gclk or negedge a)
    if (!a)
      n <= 1'b0;
    else
      n <= a;

  assign on = a & n;

  // periphery clock enable, for an AND gate outside on VDD. It changes only
  // at a falling edge, while clk is low, so the gate never cuts a pulse: it
  // rises at the falling edge in WAKE, ahead of the first access, and falls
  // at the falling edge in DRAIN. The header's fall clears it on any entry
  // to OFF, because gclk has no falling edge there.
  always_ff @(negedge gclk or negedge h)
    if (!h)
      clock_enable <= 1'b0;
    else
      clock_enable <= a;

  // outputs
  assign header_on = h;
  assign discharge = ~h;
  assign wl_clamp  = ~on;
  assign prst      = ~on;
  assign iso_n     = i | on;
  assign ready     = on & ~pd;

endmodule

// kept as its own module so that synthesis maps it to one OR2 and clk reaches
// no other pin. stop rises only while clk is high, and when it falls with clk
// high the OR adds no rising edge.
module sequencer_clock_gate (
  input  logic clk,
  input  logic stop,
  output logic gclk
);

  assign gclk = clk | stop;

endmodule
