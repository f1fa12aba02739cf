// Pulse-skipping controller of the halver, supplied from VOUT. A decision latch,
// transparent while CLK is low, takes the comparator's LOW and closes at the
// rising edge, so FIRE is held through the high half (P1) and the phase generator
// keeps its own copy for the low half (P2). EN and READY are synchronised on the
// rising edge, so arming and disarming only ever change while the decision latch
// is closed, and a started event always runs its P2 before the converter stops.

module halver_ctrl (
    input  logic clk,
    input  logic en,
    input  logic ready,
    input  logic low,
    output logic fire,
    output logic done
);

  logic       en_meta, en_sync;
  logic       ready_meta, ready_sync;
  logic [3:0] pump_count;
  logic       armed;
  logic       decision;

  // No asynchronous reset on purpose. An asynchronous clear from EN would drop
  // ARMED at any moment, including the closing edge of the decision latch. EN
  // held low for three clocks brings every output to a known low.

  // synchronisers
  always_ff @(posedge clk) begin
    en_meta    <= en;
    en_sync    <= en_meta;
    ready_meta <= ready;
    ready_sync <= ready_meta;
  end

  // VOUTH pump settling, eight clocks after ready
  always_ff @(posedge clk)
    if (!(en_sync && ready_sync))
      pump_count <= 4'd0;
    else if (!pump_count[3])
      pump_count <= pump_count + 4'd1;

  assign armed = en_sync && ready_sync && pump_count[3];

  // start-up handshake
  // DONE ends the precharge. It is cleared whenever the controller is not armed,
  // so a flip-flop that powers up high cannot stop the precharge for good.
  always_ff @(posedge clk)
    done <= armed && (done || !low);

  // decision latch
  always_latch
    if (!clk)
      decision = low && armed;

  assign fire = decision;

endmodule
