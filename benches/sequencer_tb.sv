`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD = 25.0;
  localparam real PI = 3.14159265358979323846;
  localparam int SYNC_STAGES = 2;
  localparam int SHOWN = 20;

  // stimulus
  localparam real SINE_AMPLITUDE = 0.3;
  localparam real SINE_FREQUENCY = 95.0e3;
  localparam int SINE_CYCLES = 6000;
  localparam int DC_CYCLES = 800;
  localparam int PATTERN_CYCLES = 128;

  // reset actions inside a cycle, timed from its CLK rise
  localparam int NONE = 0;
  localparam int ASSERT_HIGH = 1;  // rise + 8 ns, CLK high
  localparam int RELEASE_HIGH = 2;
  localparam int ASSERT_LOW = 3;  // rise + 15 ns, CLK low
  localparam int RELEASE_LOW = 4;
  localparam int PULSE_LOW = 5;  // asserted at rise + 14 ns, released at rise + 19 ns

  logic       clk = 1'b0;
  logic       rst_n;
  logic       ph1s = 1'b0;
  real        vin = 0.0;
  logic [6:0] model_therm;
  logic [6:0] pattern = 7'd0;
  logic       use_pattern = 1'b0;
  logic [6:0] therm;

  logic [3:0] sel;
  logic       chop;
  logic [2:0] code;
  logic       frame;

  hulmod_model model (
      .clk  (clk),
      .rst_n(rst_n),
      .ph1s (ph1s),
      .vin  (vin),
      .therm(model_therm)
  );

  // the sequencer also sees every 7-bit pattern, bubbles included, for one pass
  assign therm = use_pattern ? pattern : model_therm;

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

  always #(PERIOD / 2) clk = ~clk;

  // results
  int failures = 0;
  int checks = 0;

  // reference
  int         rise_index = -1;
  int         position = -1;  // rises since the last PH1S rise, -1 before the first
  int         released = 0;  // rises since release, up to SYNC_STAGES
  int         counted = 0;  // rises since release
  bit         aligned = 0;  // a PH1S rise has been seen since then
  int         last_start = 0;
  logic [3:0] expected_sel = 4'b0000;
  logic       expected_chop = 1'b0;
  logic [2:0] expected_code = 3'd0;
  logic       expected_frame = 1'b0;

  // coverage
  bit         lengths_seen[8];
  bit         codes_seen[8];
  int         model_codes[8];
  int         resets_while_running = 0;

  task automatic expect_true(input bit good, input string message);
    checks++;
    if (!good) begin
      failures++;
      if (failures <= SHOWN) $display("sequencer_tb: %0.3f ns, rise %0d: %s", $realtime, rise_index, message);
      if (failures == SHOWN + 1) $display("sequencer_tb: later failures are counted, not shown");
    end
  endtask

  task automatic check_outputs(input string edge_name);
    logic [8:0] outputs;
    outputs = {sel, chop, code, frame};
    expect_true(!$isunknown(outputs), $sformatf("after the %s, X or Z on sel %b chop %b code %b frame %b",
                                                edge_name, sel, chop, code, frame));
    expect_true(sel === expected_sel, $sformatf("after the %s, sel is %b, expected %b", edge_name, sel, expected_sel));
    expect_true(chop === expected_chop, $sformatf("after the %s, chop is %b, expected %b", edge_name, chop,
                                                  expected_chop));
    expect_true(code === expected_code, $sformatf("after the %s, code is %0d, expected %0d", edge_name, code,
                                                  expected_code));
    expect_true(frame === expected_frame, $sformatf("after the %s, frame is %b, expected %b", edge_name, frame,
                                                    expected_frame));
    if (code === expected_code && released >= SYNC_STAGES) codes_seen[expected_code] = 1;
  endtask

  task automatic clear_expected();
    expected_sel = 4'b0000;
    expected_chop = 1'b0;
    expected_code = 3'd0;
    expected_frame = 1'b0;
  endtask

  // bank and chopper at the rise
  always @(posedge clk) begin
    int bank;
    rise_index++;
    if (ph1s === 1'b1) position = 0;
    else if (position >= 0) position++;

    if (rst_n !== 1'b1) begin
      released = 0;
      counted = 0;
      aligned = 0;
      clear_expected();
    end else begin
      // the count runs from the release, and a PH1S rise inside the synchroniser window aligns it too
      counted++;
      if (ph1s === 1'b1) begin
        if (aligned) lengths_seen[rise_index - last_start < 8 ? rise_index - last_start : 7] = 1;
        last_start = rise_index;
        aligned = 1;
      end
      bank = aligned ? position % 4 : counted % 4;

      if (released < SYNC_STAGES) begin
        released++;
        expected_sel = 4'b0000;
        expected_chop = 1'b0;
      end else begin
        expected_sel = 4'b0001 << bank;
        expected_chop = bank % 2;
      end
    end

    #1 check_outputs("rise");
  end

  // code and frame at the fall
  always @(negedge clk) begin
    logic [6:0] sampled;
    sampled = therm;
    if (rst_n === 1'b1 && released >= SYNC_STAGES) begin
      expected_code = $countones(sampled);
      expected_frame = expected_sel[0];
      if (!use_pattern) model_codes[expected_code]++;
    end else begin
      expected_code = 3'd0;
      expected_frame = 1'b0;
    end

    #1 check_outputs("fall");
  end

  // asynchronous clear
  always @(negedge rst_n) begin
    if (released >= SYNC_STAGES) resets_while_running++;
    released = 0;
    counted = 0;
    aligned = 0;
    clear_expected();

    #0.1 check_outputs("reset");
  end

  // stimulus
  int next_start = 0;
  int frame_index = 0;

  // PH1S moves by one or two cycles either way in four frames
  function automatic int frame_length(input int index);
    case (index)
      300: return 5;
      600: return 3;
      900: return 6;
      1200: return 2;
      default: return 4;
    endcase
  endfunction

  // PH1S rises 5.75 ns before the CLK rise and falls 5.65 ns after it
  task automatic cycle(input real value, input int action);
    if (rise_index + 1 == next_start) begin
      ph1s = 1'b1;
      next_start += frame_length(frame_index);
      frame_index++;
    end
    vin = value;
    #5.75;

    #2 if (use_pattern) pattern = 7'(((rise_index % PATTERN_CYCLES) * 37 + 11) % PATTERN_CYCLES);
    #3.65 ph1s = 1'b0;

    #2.35;
    if (action == ASSERT_HIGH) rst_n = 1'b0;
    if (action == RELEASE_HIGH) rst_n = 1'b1;

    #6;
    if (action == PULSE_LOW) rst_n = 1'b0;

    #1;
    if (action == ASSERT_LOW) rst_n = 1'b0;
    if (action == RELEASE_LOW) rst_n = 1'b1;

    #4;
    if (action == PULSE_LOW) rst_n = 1'b1;
    #0.25;
  endtask

  function automatic real sine(input int index);
    return SINE_AMPLITUDE * $sin(2.0 * PI * SINE_FREQUENCY * index * PERIOD * 1.0e-9);
  endfunction

  initial begin
    int distinct;

    // power-up reset, released after eight cycles as at the pins
    // rst_n leaves X only after time zero has started every process, so the asynchronous clear
    // sees the edge.
    #0 rst_n = 1'b0;
    #(PERIOD / 2 - 5.75);
    for (int n = 0; n < 8; n++) cycle(0.0, n == 7 ? RELEASE_LOW : NONE);

    // sine, with a reset asserted while CLK is high
    for (int n = 0; n < SINE_CYCLES; n++) begin
      int action;
      action = NONE;
      if (n == 3001) action = ASSERT_HIGH;
      if (n == 3005) action = RELEASE_LOW;
      cycle(sine(n), action);
    end

    // DC, with a reset pulse between two edges
    for (int n = 0; n < DC_CYCLES; n++) cycle(0.1, n == 402 ? PULSE_LOW : NONE);
    // negative DC, reset asserted with CLK low and released with CLK high
    for (int n = 0; n < DC_CYCLES; n++) begin
      int action;
      action = NONE;
      if (n == 200) action = ASSERT_LOW;
      if (n == 204) action = RELEASE_HIGH;
      cycle(-0.25, action);
    end

    // every thermometer pattern
    use_pattern = 1'b1;
    for (int n = 0; n < PATTERN_CYCLES; n++) cycle(0.0, NONE);
    use_pattern = 1'b0;
    for (int n = 0; n < 8; n++) cycle(0.0, NONE);

    // coverage
    foreach (lengths_seen[span])
      if (span == 2 || span == 3 || span == 5 || span == 6)
        expect_true(lengths_seen[span], $sformatf("no realignment after a frame of %0d cycles", span));
    foreach (codes_seen[value]) expect_true(codes_seen[value], $sformatf("code %0d never checked", value));
    distinct = 0;
    foreach (model_codes[value]) if (model_codes[value] > 0) distinct++;
    expect_true(distinct >= 4, $sformatf("the model gave only %0d distinct codes", distinct));
    expect_true(resets_while_running == 3, $sformatf("%0d resets while running, expected 3",
                                                     resets_while_running));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
