// Pulse-skipping controller of the halver, supplied from VOUT. A decision latch,
// transparent while CLK is low, takes the comparator's LOW and closes at the
// rising edge, so FIRE is held through the high half (P1) and the phase generator
// keeps its own copy for the low half (P2). EN and READY are synchronised on the
// rising edge, so arming and disarming only ever change while the decision latch
// is closed, and a started event always runs its P2 before the converter stops.
// RUN releases the presets of the power stage and the start-up block. It rises one
// clock before the first event can fire and falls two clocks after the last one,
// so the presets never meet a running P1 or P2.

module halver_ctrl (
    input  logic clk,
    input  logic en,
    input  logic ready,
    input  logic low,
    output logic fire,
    output logic done,
    output logic run
);

  logic       en_meta, en_sync;
  logic       ready_meta, ready_sync;
  logic [5:0] fill_count;
  logic       ready_to_run;
  logic       run_late, run_later;
  logic       armed;
  logic       decision;

  // No asynchronous reset on purpose. An asynchronous clear from EN would drop
  // ARMED at any moment, including the closing edge of the decision latch. EN
  // held low for four clocks brings every output to a known low.

  // synchronisers
  always_ff @(posedge clk) begin
    en_meta    <= en;
    en_sync    <= en_meta;
    ready_meta <= ready;
    ready_sync <= ready_meta;
  end

  // domain fill, 32 clocks after ready
  // VOUTH and every floating domain fill in the preset state before the first event.
  always_ff @(posedge clk)
    if (!(en_sync && ready_sync))
      fill_count <= 6'd0;
    else if (!fill_count[5])
      fill_count <= fill_count + 6'd1;

  assign ready_to_run = en_sync && ready_sync && fill_count[5];

  // preset release
  always_ff @(posedge clk) begin
    run_late  <= ready_to_run;
    run_later <= run_late;
  end

  assign run   = ready_to_run || run_late || run_later;
  assign armed = ready_to_run && run_late;

  // start-up handshake
  // DONE ends the precharge. While the domains fill, it follows the comparator
  // clock by clock, so the precharge holds VOUT at the threshold instead of
  // lifting it by 0.6 V in 32 clocks. Once armed it stays high from the first
  // report of VOUT above the threshold. It is cleared with EN and READY, so a
  // flip-flop that powers up high cannot stop the precharge for good.
  always_ff @(posedge clk)
    done <= en_sync && ready_sync && (armed ? (done || !low) : !low);

  // decision latch
  always_latch
    if (!clk)
      decision = low && armed;

  assign fire = decision;

endmodule
