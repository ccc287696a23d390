// =============================================================================
// tachy_latch.sv  sample and hold registers of one channel's code
// =============================================================================
module tachy_latch (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       SEL,
  input  logic       LOAD,
  input  logic [4:0] DIN,
  output logic [4:0] D,
  output logic [4:0] DN
);

  logic [4:0] sample;
  logic [4:0] hold;

  // sample register, this channel's slot
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      sample <= 5'd0;
    else if (SEL)
      sample <= DIN;
  end

  // hold register, line strobe
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      hold <= 5'd0;
    else if (LOAD)
      hold <= sample;
  end

  assign D  = hold;
  assign DN = ~hold;

endmodule
