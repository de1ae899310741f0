// The tracker keeps the ring centred over drift by stepping the trim DAC from the window
// comparator. Every 32 reference cycles we count one decision into an 11-bit up/down counter
// (cmp_hi up, cmp_lo down, nothing inside the window or when both are set) whose top six bits
// are the trim code, so a steady run of decisions moves the DAC at most once every 1024 cycles.
// The counter saturates at both ends and holds while enable is low.
module tracker (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  output logic [5:0] trim
);

  // Reset to code 32 with the low bits at 16, so that the first move takes 16 decisions
  // up or 17 down and a single stray decision never moves the DAC.
  localparam logic [10:0] COUNT_RESET = 11'd1040;
  localparam logic [10:0] COUNT_MAX   = 11'd2047;

  logic [4:0]  phase;
  logic [10:0] count;
  logic        decide;
  logic        step_up;
  logic        step_down;

  assign decide    = enable && (phase == 5'd31);
  assign step_up   = decide && cmp_hi && !cmp_lo && (count != COUNT_MAX);
  assign step_down = decide && cmp_lo && !cmp_hi && (count != 11'd0);

  // Decimation
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      phase <= 5'd0;
    else if (!enable)
      phase <= 5'd0;
    else
      phase <= phase + 5'd1;
  end

  // Trim counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= COUNT_RESET;
    else if (step_up)
      count <= count + 11'd1;
    else if (step_down)
      count <= count - 11'd1;
  end

  assign trim = count[10:5];

endmodule
