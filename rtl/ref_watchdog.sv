// Reference watchdog, clocked by fb. ctrl runs on the reference, so a reference that stops freezes
// it; fb keeps running while the pump is off. The reference side counts its rising edges in a 4-bit
// Gray code, and the fb side counts its own cycles since it last saw that code move. A single toggle
// would look still to an fb at half the reference; the code looks still only if 16 reference edges
// fall between two fb edges. After LIMIT fb cycles with
// no move, ref_lost rises: ctrl gates lock and pump_en off and raises error with it, without a
// reference edge. ref_lost falls only once the reference side, running again, has sent the sequencer
// back to its bias wait with lock and the pump off and says so through back, so the gated outputs
// never show a stale lock while the two sides hand over. epoch toggles on every new loss, even with
// ref_lost still set, so the reference side can tell a loss it has already dealt with from a new one.
module ref_watchdog #(
  // 8 fb cycles, 160 ns at lock: at the fastest fb that a band gives during the search, 1.6 times the
  // reference, at most one fb cycle in a row passes with no reference edge
  parameter int LIMIT = 8
) (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic ref_rst_n,
  input  logic fb_rst_n,
  input  logic back,
  output logic ref_lost,
  output logic epoch
);

  logic [3:0] edges;
  logic [3:0] gray;
  logic [3:0] gray_meta;
  logic [3:0] gray_sync;
  logic [3:0] gray_last;
  logic [1:0] back_sync;
  logic [3:0] quiet;
  logic       moved;

  // Reference side: the count and its Gray code, both registered, so one bit moves at a time
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      edges <= 4'd0;
      gray  <= 4'd0;
    end else begin
      edges <= edges + 4'd1;
      gray  <= (edges + 4'd1) ^ ((edges + 4'd1) >> 1);
    end
  end

  // fb side: two synchroniser stages, a third to compare, and the count of quiet fb cycles
  assign moved = gray_sync != gray_last;

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      gray_meta <= 4'd0;
      gray_sync <= 4'd0;
      gray_last <= 4'd0;
      back_sync <= 2'b00;
      quiet     <= 4'd0;
      ref_lost  <= 1'b0;
      epoch     <= 1'b0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      gray_last <= gray_sync;
      back_sync <= {back_sync[0], back};
      if (moved)
        quiet <= 4'd0;
      else if (quiet != 4'hf)
        quiet <= quiet + 4'd1;
      if (!moved && quiet + 4'd1 >= 4'(LIMIT))
        ref_lost <= 1'b1;
      else if (moved && back_sync[1])
        ref_lost <= 1'b0;
      if (!moved && quiet + 4'd1 == 4'(LIMIT))
        epoch <= !epoch;
    end
  end

endmodule
