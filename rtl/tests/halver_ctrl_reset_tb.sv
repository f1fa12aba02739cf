// Reset test of the controller: EN low for four clocks from an unknown power-up
// state, then random inputs; every output sampled after that must be known.
`timescale 1ns / 1ps

module halver_ctrl_reset_tb;
  logic clk = 1'b0;
  logic en = 1'b0;
  logic ready = 1'bx;
  logic low = 1'bx;
  logic fire, done, run;
  integer unknown = 0;
  integer samples = 0;
  integer seed = 7;

  halver_ctrl dut (.clk(clk), .en(en), .ready(ready), .low(low), .fire(fire), .done(done), .run(run));

  always #5 clk = ~clk;

  initial begin
    // inputs other than EN stay unknown while EN is low
    repeat (4) @(posedge clk);
    #1;
    en = 1'b1;
    repeat (400) begin
      @(negedge clk);
      #2;
      ready = ($random(seed) % 8) != 0;
      low = $random(seed) % 2;
      #2;
      check();
      @(posedge clk);
      #1;
      check();
    end
    $display("unknown_outputs = %0d", unknown);
    $display("samples = %0d", samples);
    $finish;
  end

  task automatic check;
    samples = samples + 1;
    if ($isunknown(fire) || $isunknown(done) || $isunknown(run)) begin
      unknown = unknown + 1;
      if (unknown <= 5)
        $display("unknown output at %0t ns: fire %b done %b run %b", $time, fire, done, run);
    end
  endtask
endmodule
