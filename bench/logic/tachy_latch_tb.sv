// =============================================================================
// tachy_latch_tb.sv  self-checking bench and reset test of the line latch
// =============================================================================
`timescale 1ns / 1ps

module tachy_latch_tb;

  localparam int HALF          = 25;
  localparam int RANDOM_CYCLES = 5000;
  localparam int SHOWN         = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       sel;
  logic       load;
  logic [4:0] din;
  wire  [4:0] d;
  wire  [4:0] dn;

  tachy_latch dut (
    .CLK   (clk),
    .RST_N (rst_n),
    .SEL   (sel),
    .LOAD  (load),
    .DIN   (din),
    .D     (d),
    .DN    (dn)
  );

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // The model is stepped by the stimulus itself, from the values it drove, and
  // never reads the design under test.
  logic [4:0] model_sample = 5'd0;
  logic [4:0] model_hold   = 5'd0;

  task automatic model_edge(input logic take, input logic strobe, input logic [4:0] code);
    logic [4:0] sampled;
    sampled = model_sample;
    if (take)
      model_sample = code;
    if (strobe)
      model_hold = sampled;
  endtask

  task automatic model_clear();
    model_sample = 5'd0;
    model_hold   = 5'd0;
  endtask

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------
  int failures        = 0;
  int unknown_outputs = 0;
  int checks          = 0;

  task automatic check(input string where);
    logic [4:0] expected;
    expected = model_hold;
    checks++;
    if ($isunknown(d))
      unknown_outputs++;
    if ($isunknown(dn))
      unknown_outputs++;
    if (d !== expected) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch of D at %t, %s: %b, expected %b", $realtime, where, d, expected);
    end
    if (dn !== ~expected) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch of DN at %t, %s: %b, expected %b", $realtime, where, dn, ~expected);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // One clock period from a falling edge. The inputs change at the falling
  // edge, RST_N changes reset_at ns later when next_rst_n differs, and D is
  // checked in the low phase, just after the rising edge and just before the
  // falling one.
  task automatic cycle(input logic next_sel, input logic next_load, input logic [4:0] next_din,
                       input logic next_rst_n, input int reset_at);
    sel  = next_sel;
    load = next_load;
    din  = next_din;

    if (next_rst_n !== rst_n) begin
      #(reset_at);
      rst_n = next_rst_n;
      if (!rst_n)
        model_clear();
      #1 check("after RST_N moved");
      #(HALF - reset_at - 1);
    end else begin
      #(HALF / 2) check("low phase");
      #(HALF - HALF / 2);
    end

    clk = 1'b1;
    if (rst_n)
      model_edge(next_sel, next_load, next_din);
    #1 check("after the rising edge");
    #(HALF - 2) check("before the falling edge");
    #1 clk = 1'b0;
  endtask

  task automatic run(input logic next_sel, input logic next_load, input logic [4:0] next_din);
    cycle(next_sel, next_load, next_din, 1'b1, 5);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  int seed = 32'h5eed_1a7c;
  int held;

  function automatic int unsigned draw(input int unsigned range);
    return $unsigned($random(seed)) % range;
  endfunction

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // unknown start, with RST_N and the inputs undriven for three periods
    repeat (3) begin
      #(HALF) clk = 1'b1;
      #(HALF) clk = 1'b0;
    end

    // reset between edges, inputs still unknown, clock running
    cycle(1'bx, 1'bx, 5'bx, 1'b0, 7);
    cycle(1'bx, 1'bx, 5'bx, 1'b0, 7);
    cycle(1'b1, 1'b1, 5'd31, 1'b0, 7);

    // release, then a strobe ahead of any sample
    cycle(1'b0, 1'b0, 5'd0, 1'b1, 9);
    run(1'b0, 1'b1, 5'd17);

    // sample without strobe, then strobe
    run(1'b1, 1'b0, 5'd21);
    run(1'b0, 1'b0, 5'd6);
    run(1'b0, 1'b1, 5'd6);
    run(1'b0, 1'b1, 5'd9);

    // SEL and LOAD together, so the hold register takes the old sample
    run(1'b1, 1'b0, 5'd5);
    run(1'b1, 1'b1, 5'd10);
    run(1'b0, 1'b0, 5'd27);
    run(1'b0, 1'b1, 5'd27);

    // every code, with DIN moving while SEL is low
    for (int code = 0; code < 32; code++) begin
      run(1'b1, 1'b0, 5'(code));
      run(1'b0, 1'b0, 5'(~code));
      run(1'b0, 1'b1, 5'(code ^ 5'b10101));
    end

    // one bit at a time, and alternating bits
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      run(1'b1, 1'b1, 5'd1 << bit_index);
      run(1'b1, 1'b1, ~(5'd1 << bit_index));
    end
    run(1'b1, 1'b1, 5'b10101);
    run(1'b1, 1'b1, 5'b01010);
    run(1'b0, 1'b1, 5'b00000);

    // reset in the middle of operation, with SEL and LOAD high through it
    run(1'b1, 1'b0, 5'd27);
    run(1'b1, 1'b1, 5'd14);
    cycle(1'b1, 1'b1, 5'd31, 1'b0, 3);
    run(1'b1, 1'b1, 5'd31);
    run(1'b1, 1'b1, 5'd31);
    cycle(1'b0, 1'b0, 5'd31, 1'b1, 11);
    run(1'b0, 1'b1, 5'd31);
    run(1'b1, 1'b0, 5'd19);
    run(1'b0, 1'b1, 5'd19);

    // reset late in the low phase, just ahead of a strobe
    cycle(1'b0, 1'b1, 5'd0, 1'b0, 22);
    cycle(1'b0, 1'b1, 5'd0, 1'b1, 2);
    run(1'b0, 1'b1, 5'd0);

    // fixed-seed random operation, with reset now and then
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      if (draw(97) == 0) begin
        held = 1 + draw(3);
        cycle(draw(2), draw(2), 5'(draw(32)), 1'b0, 1 + draw(22));
        repeat (held - 1)
          run(draw(2), draw(2), 5'(draw(32)));
        cycle(draw(2), draw(2), 5'(draw(32)), 1'b1, 1 + draw(22));
      end else begin
        run(draw(2), draw(4) == 0, 5'(draw(32)));
      end
    end

    $display("logic bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
