`timescale 1ns / 1ps

module hulmod_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ph1s,
    input  logic [6:0] therm,
    output logic [3:0] sel,
    output logic       chop,
    output logic [2:0] code,
    output logic       frame
);

  logic [1:0] sync_q;
  logic       run_n;
  logic [1:0] count_q;
  logic [1:0] count_d;
  logic [2:0] ones;

  // reset release synchronised to clk, assertion asynchronous
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync_q <= 2'b00;
    else sync_q <= {sync_q[0], 1'b1};
  end

  assign run_n   = sync_q[1];
  assign count_d = ph1s ? 2'd0 : count_q + 2'd1;

  // The count follows PH1S from the release of rst_n, so that the first frame after the synchroniser
  // starts in step. A count left uncertain by the release is corrected at the next PH1S, while SEL is
  // still held.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) count_q <= 2'd0;
    else count_q <= count_d;
  end

  // bank select and chopper on the rising edge
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      sel  <= 4'b0000;
      chop <= 1'b0;
    end else begin
      sel  <= 4'b0001 << count_d;
      chop <= count_d[0];
    end
  end

  // thermometer to binary
  always_comb begin
    ones = 3'd0;
    for (int i = 0; i < 7; i++) ones = ones + {2'b00, therm[i]};
  end

  // output code on the falling edge, while the latches hold
  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) begin
      code  <= 3'd0;
      frame <= 1'b0;
    end else begin
      code  <= ones;
      frame <= sel[0];
    end
  end

endmodule
