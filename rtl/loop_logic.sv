// The control logic that acts during the transistor loop run, wrapped for d_cosim. rst_n resets
// everything at once; a synchroniser releases the pump, with the trim filter unbypassed, on the
// falling edge of ref after the second rising edge that follows rst_n, in the half cycle where the
// detector is idle, and the tracker counts only while the pump runs. Verilator reorders ports, so
// the wrapper has one input vector {ref, rst_n, cmp_hi, cmp_lo} and one output vector
// {trim, pump_en, trim_load}.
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

  // The tracker takes rst_n itself, so its code is at mid-scale as soon as reset is asserted.
  // Its release needs no synchroniser: enable stays low until pump_en, a synchronised signal.
  tracker tracker (
    .clk    (ref_clk),
    .rst_n  (rst_n),
    .enable (pump_en),
    .cmp_hi (cmp_hi),
    .cmp_lo (cmp_lo),
    .trim   (trim)
  );

  assign out = {trim, pump_en, !pump_en};

endmodule
