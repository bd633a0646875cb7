`timescale 1ns / 1ps

// d_cosim gets one vector each way because vlnggen reorders ports
// the first node listed on the instance is the most significant bit
module hulmod_seq_cosim (
    input  wire [9:0] in,
    output wire [8:0] out
);

  wire [3:0] sel;
  wire       chop;
  wire [2:0] code;
  wire       frame;

  hulmod_seq seq (
      .clk  (in[9]),
      .rst_n(in[8]),
      .ph1s (in[7]),
      .therm(in[6:0]),
      .sel  (sel),
      .chop (chop),
      .code (code),
      .frame(frame)
  );

  assign out = {sel, chop, code, frame};

endmodule
