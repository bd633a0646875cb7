`timescale 1ns / 1ps

module sequencer_reset;

  localparam real PERIOD = 25.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       ph1s = 1'bx;
  logic [6:0] therm = 7'bxxxxxxx;
  bit         known_inputs = 0;
  int         seed = 5113;

  logic [3:0] sel;
  logic       chop;
  logic [2:0] code;
  logic       frame;

  hulmod_seq sequencer (
      .clk  (clk),
      .rst_n(rst_n),
      .ph1s (ph1s),
      .therm(therm),
      .sel  (sel),
      .chop (chop),
      .code (code),
      .frame(frame)
  );

  int    unknown_outputs = 0;
  string phase;

  task automatic check_known(input string label);
    logic [8:0] outputs;
    int count;
    outputs = {sel, chop, code, frame};
    count = 0;
    for (int k = 0; k < 9; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
    if (count > 0)
      $display("sequencer_reset: %0.3f ns, %s, %s: sel %b chop %b code %b frame %b", $realtime, phase, label, sel,
               chop, code, frame);
    unknown_outputs += count;
  endtask

  // random but repeatable inputs, the thermometer changing after the rise as the latches do
  task automatic draw_inputs();
    if (known_inputs) begin
      ph1s = ($random(seed) & 3) == 0;
      therm = 7'($random(seed));
    end else begin
      ph1s = 1'bx;
      therm = 7'bxxxxxxx;
    end
  endtask

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    #1 check_known("after the rise");
    #1 draw_inputs();
  end

  always @(negedge clk) #1 check_known("after the fall");

  initial begin
    // asserted at power-up and checked before the first clock
    // rst_n leaves X only after time zero has started every process, so the asynchronous clear
    // sees the edge.
    #0 rst_n = 1'b0;
    phase = "reset, inputs unknown";
    #1 check_known("before any clock");

    // inputs known before the release
    repeat (6) @(negedge clk);
    #2 known_inputs = 1;
    phase = "reset, inputs known";
    draw_inputs();
    repeat (4) @(negedge clk);

    // released between edges
    #3 rst_n = 1'b1;
    phase = "running";
    #1 check_known("just released");
    repeat (40) @(negedge clk);

    // asserted again while CLK is high, the inputs lost with it
    @(posedge clk);
    #3 rst_n = 1'b0;
    known_inputs = 0;
    draw_inputs();
    phase = "reset again, inputs unknown";
    #0.1 check_known("just asserted");
    repeat (4) @(negedge clk);

    // second release
    #2 known_inputs = 1;
    phase = "reset again, inputs known";
    draw_inputs();
    @(negedge clk);
    #3 rst_n = 1'b1;
    phase = "running again";
    repeat (12) @(negedge clk);

    #2 $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
