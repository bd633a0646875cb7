`timescale 1ns / 1ps

// Runs the model on a sine or DC input and writes one code per master cycle after reset.
module hulmod_model_tb;

  localparam real PERIOD = 25.0;
  localparam real PI = 3.14159265358979323846;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       ph1s = 1'b0;
  logic [6:0] therm;
  real        vin = 0.0;

  real amplitude = 0.0;
  real frequency = 0.0;
  real offset = 0.0;
  int  cycles = 1024;
  int  handle;
  string out_path = "codes.txt";

  hulmod_model model (
      .clk  (clk),
      .rst_n(rst_n),
      .ph1s (ph1s),
      .vin  (vin),
      .therm(therm)
  );

  function automatic int ones(input logic [6:0] value);
    int count = 0;
    for (int k = 0; k < 7; k++) count += value[k];
    return count;
  endfunction

  initial begin
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("out=%s", out_path));
    handle = $fopen(out_path, "w");
    if (handle == 0) $fatal(1, "model testbench: cannot write %s", out_path);

    // eight cycles of reset, as at the modulator's pins
    repeat (8) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
    rst_n = 1'b1;

    for (int n = 0; n < cycles; n++) begin
      ph1s = (n % 4) == 0;
      vin = offset + amplitude * $sin(2.0 * PI * frequency * n * PERIOD * 1.0e-9);
      #(PERIOD / 2) clk = 1'b1;
      #1 $fdisplay(handle, "%0d", ones(therm));
      #(PERIOD / 2 - 1) clk = 1'b0;
    end
    $fclose(handle);
    $finish;
  end

endmodule
