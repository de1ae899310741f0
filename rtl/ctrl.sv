// Control logic of the PLL: registers, sequencer with band search and lock detection, the fb counter
// and the tracker. The reference clock runs everything but the fb counter, which runs on fb itself,
// and rst_n is synchronised into both domains. The band output follows the BAND register as soon as
// force_band is set. The trim output is the tracker's code, or with force_trim the forced code offset
// by the tracker's move from 32 and clamped at both ends. A watchdog on fb gates lock, the pump and the
// trim filter off and raises error when the reference stops, since everything on the reference then
// stands still. Bypass and standby stop fb, so a loss that the reference's return has already answered
// is kept off error through the mode and until the watchdog clears it in the bias wait after it.
module ctrl (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  input  logic       reg_en,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [5:0] trim,
  output logic       trim_load,
  output logic [2:0] n_sel,
  output logic       pump_en,
  output logic [1:0] preset,
  output logic       bypass,
  output logic       standby,
  output logic       lock,
  output logic       error
);

  logic       ref_rst_n;
  logic       fb_rst_n;

  logic       ref_lost;
  logic [1:0] ref_lost_sync;
  logic       lost_epoch;
  logic [1:0] epoch_sync;
  logic       masked;
  logic       masked_epoch;
  logic       lost_shown;
  logic       ref_back;
  logic       lock_seq;
  logic       error_seq;
  logic       pump_seq;
  logic       trim_load_seq;

  logic       search_en;
  logic       track_en;
  logic       relock_en;
  logic       force_band;
  logic       force_trim;
  logic [3:0] band_forced;
  logic [5:0] trim_forced;
  logic [7:0] wait_cycles;
  logic       cold_request;

  logic       count_start;
  logic [6:0] count_length;
  logic       count_ready;
  logic       count_done;
  logic       count_timeout;
  logic [7:0] count;

  logic [3:0] state;
  logic [3:0] band_search;
  logic       tracking;
  logic       tracker_rst_n;
  logic [5:0] tracker_trim;
  logic [7:0] trim_offset;

  // Resets
  reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  reset_sync fb_reset (
    .clk        (fb_clk),
    .rst_n      (rst_n),
    .rst_sync_n (fb_rst_n)
  );

  // Registers
  ctrl_regs regs (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .reg_en       (reg_en),
    .reg_we       (reg_we),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .n_sel        (n_sel),
    .search_en    (search_en),
    .track_en     (track_en),
    .relock_en    (relock_en),
    .force_band   (force_band),
    .force_trim   (force_trim),
    .bypass       (bypass),
    .standby      (standby),
    .band_forced  (band_forced),
    .trim_forced  (trim_forced),
    .wait_cycles  (wait_cycles),
    .cold_request (cold_request),
    .lock         (lock),
    .error        (error),
    .state        (state),
    .band_now     (band),
    .trim_now     (trim),
    .count        (count)
  );

  // fb counter
  fb_counter counter (
    .ref_clk   (ref_clk),
    .fb_clk    (fb_clk),
    .ref_rst_n (ref_rst_n),
    .fb_rst_n  (fb_rst_n),
    .start     (count_start),
    .length    (count_length),
    .ready     (count_ready),
    .done      (count_done),
    .timeout   (count_timeout),
    .count     (count)
  );

  // Sequencer
  ctrl_seq seq (
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .n_sel         (n_sel),
    .search_en     (search_en),
    .track_en      (track_en),
    .relock_en     (relock_en),
    .force_band    (force_band),
    .bypass        (bypass),
    .standby       (standby),
    .wait_cycles   (wait_cycles),
    .cold_request  (cold_request),
    .ref_lost      (ref_lost_sync[1]),
    .count_ready   (count_ready),
    .count_done    (count_done),
    .count_timeout (count_timeout),
    .count         (count),
    .count_start   (count_start),
    .count_length  (count_length),
    .state         (state),
    .band_search   (band_search),
    .preset        (preset),
    .pump_en       (pump_seq),
    .trim_load     (trim_load_seq),
    .lock          (lock_seq),
    .error         (error_seq),
    .tracking      (tracking),
    .tracker_rst_n (tracker_rst_n),
    .ref_back      (ref_back)
  );

  // Reference watchdog on fb, and its flag brought back to the reference side
  ref_watchdog watchdog (
    .ref_clk   (ref_clk),
    .fb_clk    (fb_clk),
    .ref_rst_n (ref_rst_n),
    .fb_rst_n  (fb_rst_n),
    .back      (ref_back),
    .ref_lost  (ref_lost),
    .epoch     (lost_epoch)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_lost_sync <= 2'b00;
      epoch_sync    <= 2'b00;
    end else begin
      ref_lost_sync <= {ref_lost_sync[0], ref_lost};
      epoch_sync    <= {epoch_sync[0], lost_epoch};
    end
  end

  // Loss answered by a mode. A register write has just proved that the reference runs, but the
  // watchdog cannot clear ref_lost until fb runs again after the mode, so error leaves it out until
  // then. A new loss toggles the epoch and shows at once.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      masked       <= 1'b0;
      masked_epoch <= 1'b0;
    end else if ((bypass || standby) && ref_lost_sync[1]) begin
      masked       <= 1'b1;
      masked_epoch <= epoch_sync[1];
    end else if (!ref_lost_sync[1]) begin
      masked <= 1'b0;
    end
  end

  assign lost_shown = ref_lost && !(bypass || standby || (masked && lost_epoch == masked_epoch));

  // Outputs that must not wait for a reference edge: gates after flops only
  assign lock      = lock_seq && !ref_lost;
  assign pump_en   = pump_seq && !ref_lost;
  assign trim_load = trim_load_seq || ref_lost;
  assign error     = error_seq || lost_shown;

  // Tracker, reset to code 32 through every bias wait
  tracker tracker (
    .clk    (ref_clk),
    .rst_n  (tracker_rst_n),
    .enable (tracking),
    .cmp_hi (cmp_hi),
    .cmp_lo (cmp_lo),
    .trim   (tracker_trim)
  );

  // Band and trim outputs
  assign band = force_band ? band_forced : band_search;

  assign trim_offset = {2'b00, trim_forced} + {2'b00, tracker_trim} - 8'd32;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      trim <= 6'd32;
    else if (!force_trim)
      trim <= tracker_trim;
    else if (trim_offset[7])
      trim <= 6'd0;
    else if (trim_offset[6])
      trim <= 6'd63;
    else
      trim <= trim_offset[5:0];
  end

endmodule
