// Counts fb edges over a window of reference cycles. The window flag is launched on the falling
// reference edge, half a cycle from the fb edge in lock, and passes two fb flops before it gates a
// counter clocked by fb. The counter's busy flag comes back through two reference flops, and once it
// has fallen the count is frozen and read. Every wait for the fb side has a time-out in reference
// cycles, so a stopped fb ends in timeout rather than a hang. A window whose busy flag has not come
// back within START_LIMIT cycles of opening times out at once, so that an fb which starts late in a
// window is not read as a slow one.
module fb_counter (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       ref_rst_n,
  input  logic       fb_rst_n,
  input  logic       start,
  input  logic [6:0] length,
  output logic       ready,
  output logic       done,
  output logic       timeout,
  output logic [7:0] count
);

  // Longest wait for the busy flag, in reference cycles. It leaves room for an fb several times
  // slower than the slowest band, whose edges must flush two synchroniser stages.
  localparam logic [6:0] ACK_LIMIT = 7'd32;
  // The busy flag comes back three fb edges and two reference flops after the window opens, within
  // 7.5 reference cycles at the slowest fb that a band gives during the search (0.6 times the
  // reference); 12 cycles leave room for an fb down to 0.3 times the reference.
  localparam logic [6:0] START_LIMIT = 7'd12;

  localparam logic [1:0] IDLE  = 2'd0;
  localparam logic [1:0] CLEAR = 2'd1;
  localparam logic [1:0] OPEN  = 2'd2;
  localparam logic [1:0] CLOSE = 2'd3;

  logic [1:0] phase;
  logic [6:0] timer;
  logic [6:0] last_cycle;
  logic       seen;
  logic       open_request;
  logic       window;
  logic [1:0] busy_sync;
  logic       busy_ref;

  logic [1:0] window_sync;
  logic       busy;
  logic [7:0] fb_count;

  // Reference side
  assign busy_ref = busy_sync[1];
  assign ready    = (phase == IDLE);

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      phase        <= IDLE;
      timer        <= 7'd0;
      last_cycle   <= 7'd0;
      seen         <= 1'b0;
      open_request <= 1'b0;
      done         <= 1'b0;
      timeout      <= 1'b0;
      count        <= 8'd0;
    end else begin
      done    <= 1'b0;
      timeout <= 1'b0;
      case (phase)
        IDLE: begin
          timer <= 7'd0;
          seen  <= 1'b0;
          if (start) begin
            last_cycle   <= length - 7'd1;
            phase        <= busy_ref ? CLEAR : OPEN;
            open_request <= !busy_ref;
          end
        end

        CLEAR: begin
          if (!busy_ref) begin
            phase        <= OPEN;
            open_request <= 1'b1;
            timer        <= 7'd0;
          end else if (timer == ACK_LIMIT - 7'd1) begin
            phase   <= IDLE;
            timeout <= 1'b1;
          end else begin
            timer <= timer + 7'd1;
          end
        end

        OPEN: begin
          seen <= seen || busy_ref;
          if (!seen && !busy_ref && timer == START_LIMIT - 7'd1) begin
            open_request <= 1'b0;
            timer        <= 7'd0;
            phase        <= IDLE;
            timeout      <= 1'b1;
          end else if (timer == last_cycle) begin
            open_request <= 1'b0;
            timer        <= 7'd0;
            if (seen || busy_ref) begin
              phase <= CLOSE;
            end else begin
              phase   <= IDLE;
              timeout <= 1'b1;
            end
          end else begin
            timer <= timer + 7'd1;
          end
        end

        default: begin
          if (!busy_ref) begin
            phase <= IDLE;
            done  <= 1'b1;
            count <= fb_count;
          end else if (timer == ACK_LIMIT - 7'd1) begin
            phase   <= IDLE;
            timeout <= 1'b1;
          end else begin
            timer <= timer + 7'd1;
          end
        end
      endcase
    end
  end

  // Window flag on the falling edge
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      window <= 1'b0;
    else
      window <= open_request;
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      busy_sync <= 2'b00;
    else
      busy_sync <= {busy_sync[0], busy};
  end

  // fb side: the first edge of a window loads 1, later edges count up and saturate
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      window_sync <= 2'b00;
      busy        <= 1'b0;
      fb_count    <= 8'd0;
    end else begin
      window_sync <= {window_sync[0], window};
      busy        <= window_sync[1];
      if (window_sync[1])
        fb_count <= !busy ? 8'd1 : (fb_count == 8'd255) ? fb_count : fb_count + 8'd1;
    end
  end

endmodule
