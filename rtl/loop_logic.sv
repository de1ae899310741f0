// The control logic that acts during the transistor loop run, wrapped for d_cosim. A reset
// synchroniser releases the tracker on the second rising edge of ref after rst_n rises, and
// the pump is enabled with the trim filter unbypassed on the falling edge that follows, in
// the half cycle where the detector is idle. Verilator reorders ports, so the wrapper has
// one input vector {ref, rst_n, cmp_hi, cmp_lo} and one output vector {trim, pump_en, trim_load}.
module loop_logic (
  input  logic [3:0] in,
  output logic [7:0] out
);

  logic       ref_clk;
  logic       rst_n;
  logic       cmp_hi;
  logic       cmp_lo;
  logic [1:0] rst_sync;
  logic       run;
  logic       pump_en;
  logic [5:0] trim;

  assign {ref_clk, rst_n, cmp_hi, cmp_lo} = in;

  // Reset synchroniser
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      rst_sync <= 2'b00;
    else
      rst_sync <= {rst_sync[0], 1'b1};
  end

  assign run = rst_sync[1];

  // Pump release on the falling edge
  always_ff @(negedge ref_clk or negedge run) begin
    if (!run)
      pump_en <= 1'b0;
    else
      pump_en <= 1'b1;
  end

  tracker tracker (
    .clk    (ref_clk),
    .rst_n  (run),
    .enable (pump_en),
    .cmp_hi (cmp_hi),
    .cmp_lo (cmp_lo),
    .trim   (trim)
  );

  assign out = {trim, pump_en, !pump_en};

endmodule
