// Sequencer of the control logic. A cold start holds the trim filter bypassed and the pump off through
// the bias wait, then either searches the band and presets vctrl by the sign of the kept count error,
// or loads the forced trim, and releases the pump on a falling reference edge. Lock is declared after
// four windows of exactly 64 fb edges and lost once the fb-minus-reference count since lock has moved
// by two. A count that times out during the search, or in the first lock window after a forced band is
// loaded, starts the cold start again once; a second one, a count that times out later, an end band
// still off by more than half a band, or no lock within ACQUIRE_LIMIT windows raises error, which holds
// until the next cold start. A reference lost by the watchdog holds the sequencer in its bias wait, and
// the cold start resumes once it returns. Bypass holds vctrl at vmid through the preset.
module ctrl_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [2:0] n_sel,
  input  logic       search_en,
  input  logic       track_en,
  input  logic       relock_en,
  input  logic       force_band,
  input  logic       bypass,
  input  logic       standby,
  input  logic [7:0] wait_cycles,
  input  logic       cold_request,
  input  logic       ref_lost,
  input  logic       count_ready,
  input  logic       count_done,
  input  logic       count_timeout,
  input  logic [7:0] count,
  output logic       count_start,
  output logic [6:0] count_length,
  output logic [3:0] state,
  output logic [3:0] band_search,
  output logic [1:0] preset,
  output logic       pump_en,
  output logic       trim_load,
  output logic       lock,
  output logic       error,
  output logic       tracking,
  output logic       tracker_rst_n,
  output logic       ref_back
);

  localparam logic [3:0] WAIT    = 4'd0;
  localparam logic [3:0] SETTLE  = 4'd1;
  localparam logic [3:0] COUNT   = 4'd2;
  localparam logic [3:0] PRESET  = 4'd3;
  localparam logic [3:0] LOAD    = 4'd4;
  localparam logic [3:0] ACQUIRE = 4'd5;
  localparam logic [3:0] LOCKED  = 4'd6;
  localparam logic [3:0] ERROR   = 4'd7;
  localparam logic [3:0] BYPASS  = 4'd8;
  localparam logic [3:0] STANDBY = 4'd9;

  localparam logic [1:0] PRESET_NONE = 2'b00;
  localparam logic [1:0] PRESET_VLO  = 2'b01;
  localparam logic [1:0] PRESET_VMID = 2'b10;
  localparam logic [1:0] PRESET_VHI  = 2'b11;

  localparam logic [7:0] SETTLE_CYCLES  = 8'd6;
  localparam logic [7:0] PRESET_CYCLES  = 8'd8;
  localparam logic [7:0] LOAD_CYCLES    = 8'd1;
  localparam logic [6:0] SEARCH_WINDOW  = 7'd48;
  localparam logic [6:0] LOCK_WINDOW    = 7'd64;
  localparam logic [2:0] LOCK_WINDOWS   = 3'd4;
  localparam logic [6:0] ACQUIRE_LIMIT  = 7'd64;

  logic [3:0] state_next;
  logic [7:0] timer;
  logic [7:0] timer_next;
  logic [2:0] step;
  logic [3:0] code;
  logic [3:0] best_code;
  logic [7:0] best_count;
  logic [1:0] best_preset;
  logic [2:0] good;
  logic [6:0] windows;
  logic signed [1:0] slip;
  logic       own;
  logic       retried;
  logic       first_window;

  logic       run_search;
  logic       pumping;
  logic       interrupt;
  logic       result;
  logic [7:0] error_now;
  logic [7:0] error_best;
  logic       better;
  logic       fast;
  logic [3:0] code_decided;
  logic [3:0] code_kept;
  logic [7:0] count_kept;
  logic [7:0] error_kept;
  logic [7:0] error_limit;
  logic       end_band_off;
  logic [1:0] preset_kept;
  logic       counting;
  logic signed [9:0] slip_next;
  logic       slip_out;

  assign run_search = search_en && !force_band;
  assign pumping    = state == ACQUIRE || state == LOCKED;
  assign interrupt  = standby || bypass || cold_request || ref_lost || state == BYPASS || state == STANDBY;
  assign result     = own && count_done && !interrupt;

  // Band search: binary over the four bits from code 8, then a fifth count of the code it points to,
  // keeping the least count error of the five
  function automatic logic [7:0] distance(input logic [7:0] value, input logic [7:0] target);
    distance = (value > target) ? value - target : target - value;
  endfunction

  assign error_now  = distance(count, {1'b0, SEARCH_WINDOW});
  assign error_best = distance(best_count, {1'b0, SEARCH_WINDOW});
  assign better     = (step == 3'd0) || (error_now < error_best);
  assign code_kept  = better ? code : best_code;
  assign count_kept = better ? count : best_count;
  assign error_kept = better ? error_now : error_best;

  // A count above the window means a fast ring: keep the bit on trial and try the next one down.
  assign fast = count > {1'b0, SEARCH_WINDOW};

  assign code_decided = (step[1:0] == 2'd0) ? {fast, 3'b100} :
                        (step[1:0] == 2'd1) ? {code[3], fast, 2'b10} :
                        (step[1:0] == 2'd2) ? {code[3:2], fast, 1'b1} : {code[3:1], fast};

  // Smallest count error above half a band, 57.6 / N
  always_comb begin
    case (n_sel)
      3'd0:    error_limit = 8'd8;
      3'd1:    error_limit = 8'd6;
      3'd2:    error_limit = 8'd5;
      3'd3:    error_limit = 8'd5;
      default: error_limit = 8'd4;
    endcase
  end

  // A slow ring (count below the window) takes vctrl up to vhi, a fast one down to vlo
  always_comb begin
    if (count_kept < {1'b0, SEARCH_WINDOW})
      preset_kept = PRESET_VHI;
    else if (count_kept > {1'b0, SEARCH_WINDOW})
      preset_kept = PRESET_VLO;
    else
      preset_kept = PRESET_VMID;
  end

  assign end_band_off = error_kept >= error_limit &&
                        ((code_kept == 4'd0 && count_kept < {1'b0, SEARCH_WINDOW}) ||
                         (code_kept == 4'd15 && count_kept > {1'b0, SEARCH_WINDOW}));

  // Running fb-minus-reference count since lock
  assign slip_next = 10'(slip) + $signed({2'b00, count}) - $signed({3'b000, LOCK_WINDOW});
  assign slip_out  = slip_next >= 10'sd2 || slip_next <= -10'sd2;

  // Next state
  always_comb begin
    state_next = state;
    timer_next = (timer == 8'hff) ? timer : timer + 8'd1;

    if (standby) begin
      state_next = STANDBY;
    end else if (bypass) begin
      state_next = BYPASS;
    end else if (interrupt) begin
      state_next = WAIT;
      timer_next = 8'd0;
    end else begin
      case (state)
        WAIT: begin
          if ({1'b0, timer} + 9'd1 >= {1'b0, wait_cycles}) begin
            state_next = run_search ? SETTLE : LOAD;
            timer_next = 8'd0;
          end
        end

        SETTLE: begin
          if (timer + 8'd1 >= SETTLE_CYCLES && count_ready)
            state_next = COUNT;
        end

        COUNT: begin
          if (own && count_timeout) begin
            state_next = retried ? ERROR : WAIT;
            timer_next = 8'd0;
          end else if (result) begin
            timer_next = 8'd0;
            if (step != 3'd4)
              state_next = SETTLE;
            else if (end_band_off)
              state_next = ERROR;
            else
              state_next = PRESET;
          end
        end

        PRESET: begin
          if (timer + 8'd1 >= PRESET_CYCLES)
            state_next = ACQUIRE;
        end

        LOAD: begin
          if (timer + 8'd1 >= LOAD_CYCLES)
            state_next = ACQUIRE;
        end

        ACQUIRE: begin
          if (own && count_timeout && first_window && !retried) begin
            state_next = WAIT;
            timer_next = 8'd0;
          end else if (own && count_timeout)
            state_next = ERROR;
          else if (result && count == {1'b0, LOCK_WINDOW} && good == LOCK_WINDOWS - 3'd1)
            state_next = LOCKED;
          else if (result && windows == ACQUIRE_LIMIT - 7'd1)
            state_next = ERROR;
        end

        LOCKED: begin
          if (own && count_timeout) begin
            state_next = ERROR;
          end else if (result && slip_out) begin
            state_next = relock_en ? WAIT : ACQUIRE;
            timer_next = 8'd0;
          end
        end

        default: ;
      endcase
    end
  end

  // The counter's next result belongs to the sequencer only if it started that window in this run of
  // counting states, so a window left running by a cold start or bypass is ignored.
  assign counting    = (state == SETTLE && state_next == COUNT) ||
                       ((state == ACQUIRE || state == LOCKED) && (state_next == ACQUIRE || state_next == LOCKED));
  assign count_start = counting && count_ready && (!own || count_done);
  assign count_length = (state == SETTLE) ? SEARCH_WINDOW : LOCK_WINDOW;

  // Sequencer registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= WAIT;
      timer       <= 8'd0;
      step        <= 3'd0;
      code        <= 4'd8;
      best_code   <= 4'd8;
      best_count  <= 8'd0;
      best_preset <= PRESET_VMID;
      band_search <= 4'd8;
      good        <= 3'd0;
      windows     <= 7'd0;
      slip        <= 2'sd0;
      own         <= 1'b0;
      retried     <= 1'b0;
      first_window <= 1'b0;
    end else begin
      state <= state_next;
      timer <= timer_next;

      // Ownership of the counter's next result
      if (count_start)
        own <= 1'b1;
      else if (count_done || count_timeout ||
               !(state_next == COUNT || state_next == ACQUIRE || state_next == LOCKED))
        own <= 1'b0;

      // One retry a cold start: taken by a time-out in the search or in the first lock window after
      // LOAD, given back once the search ends, fb has been counted in a lock window, or a new cold
      // start begins. A forced band gets no count before the pump runs, so a ring that starts late
      // is first seen as a time-out there.
      if (interrupt || state == PRESET || (state == ACQUIRE && result))
        retried <= 1'b0;
      else if ((state == COUNT || (state == ACQUIRE && first_window)) && own && count_timeout)
        retried <= 1'b1;

      if (state == LOAD)
        first_window <= 1'b1;
      else if (state != ACQUIRE || result)
        first_window <= 1'b0;

      // Search
      if (state_next == WAIT) begin
        step <= 3'd0;
        code <= 4'd8;
      end

      if (state == WAIT && state_next == SETTLE)
        band_search <= 4'd8;

      if (state == COUNT && result) begin
        best_code  <= code_kept;
        best_count <= count_kept;
        step       <= step + 3'd1;
        if (step != 3'd4) begin
          code        <= code_decided;
          band_search <= code_decided;
        end else begin
          band_search <= code_kept;
          best_preset <= preset_kept;
        end
      end

      // Lock detection
      if (state_next != ACQUIRE && state_next != LOCKED) begin
        good    <= 3'd0;
        windows <= 7'd0;
        slip    <= 2'sd0;
      end else if (result && state == ACQUIRE) begin
        good    <= (count == {1'b0, LOCK_WINDOW}) ? good + 3'd1 : 3'd0;
        windows <= windows + 7'd1;
        slip    <= 2'sd0;
      end else if (result && state_next == LOCKED) begin
        slip <= slip_next[1:0];
      end else if (result) begin
        good    <= 3'd0;
        windows <= 7'd0;
        slip    <= 2'sd0;
      end
    end
  end

  // Outputs to the analog blocks, registered so that they never glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset        <= PRESET_VMID;
      lock          <= 1'b0;
      error         <= 1'b0;
      tracking      <= 1'b0;
      tracker_rst_n <= 1'b0;
      ref_back      <= 1'b0;
    end else begin
      // We hold the preset off until the cycle after the pump has stopped, so the two never overlap.
      case (pumping ? ACQUIRE : state_next)
        WAIT:          preset <= run_search ? PRESET_VMID : PRESET_NONE;
        SETTLE, COUNT: preset <= PRESET_VMID;
        PRESET:        preset <= (state == PRESET) ? best_preset : preset_kept;
        BYPASS:        preset <= PRESET_VMID;
        default:       preset <= PRESET_NONE;
      endcase
      lock          <= state_next == LOCKED;
      error         <= state_next == ERROR;
      tracking      <= state_next == LOCKED && track_en;
      tracker_rst_n <= state_next != WAIT;
      // Tells the watchdog that the reference is back and lock and the pump are off
      ref_back      <= ref_lost && state == WAIT && !lock && !pump_en;
    end
  end

  // The pump starts and stops on the falling edge, where the detector is idle.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pump_en   <= 1'b0;
      trim_load <= 1'b1;
    end else begin
      pump_en   <= pumping;
      trim_load <= !pumping;
    end
  end

endmodule
