// Behavioural model of the analog loop around ctrl: ring, dividers, detector, pump, filter, trim DAC,
// window comparator and presets, one update per detector event.
`timescale 1ns / 1fs

module analog_model (
  input  logic       ref_clk,
  input  logic [3:0] band,
  input  logic [5:0] trim,
  input  logic       trim_load,
  input  logic [2:0] n_sel,
  input  logic       pump_en,
  input  logic [1:0] preset,
  input  logic       bypass,
  input  logic       standby,
  output logic       fb_clk,
  output logic       cmp_hi,
  output logic       cmp_lo
);

  localparam real T_REF = 20.0;

  // Ring: bands 6 % apart, vctrl from 0.5 to 1.3 V spans 1.3 bands, trim 0.08 % a code. The ring's
  // current follows N, so its frequency over N x f_ref does not depend on N.
  localparam real BAND_RATIO     = 1.06;
  localparam real BANDS_PER_VOLT = 1.3 / 0.8;
  localparam real TRIM_STEP      = 0.0008;
  localparam real TRIM_TAU       = 500.0;

  // Window, presets and useful vctrl range
  localparam real VLO    = 0.8;
  localparam real VMID   = 0.9;
  localparam real VHI    = 1.0;
  localparam real V_MIN  = 0.2;
  localparam real V_MAX  = 1.6;

  // Pump and filter, in volts per reference cycle of phase error. The proportional step corrects
  // about a fifth of the phase error each cycle and the integral gives a damping factor near 1.5.
  localparam real K_PROPORTIONAL = 2.0;
  localparam real K_INTEGRAL     = 0.04;

  // Settings of the bench
  real target     = 8.0;   // band, as a real number, whose vmid frequency at trim 32 is N x f_ref
  real drift      = 0.0;   // relative frequency change of the ring
  real skew       = 0.0;   // ns by which fb lags the reference in lock
  real jitter     = 0.0;   // ns, peak of a uniform jitter on each fb edge
  real free_ratio = 0.0;   // above 0, fb runs free at this multiple of f_ref
  bit  fb_stopped = 1'b0;
  int  seed       = 7;

  real vctrl = VMID;
  real vc1   = VMID;
  real trim_filtered = 32.0;
  int  n_ratio;

  assign n_ratio = 8 + 2 * int'(n_sel);

  function automatic real clamp(input real value);
    clamp = (value < V_MIN) ? V_MIN : (value > V_MAX) ? V_MAX : value;
  endfunction

  // fb frequency over f_ref
  function automatic real ratio();
    ratio = BAND_RATIO ** (target - real'(band) + BANDS_PER_VOLT * (vctrl - VMID))
            * (1.0 + TRIM_STEP * (trim_filtered - 32.0)) * (1.0 + drift);
  endfunction

  task automatic reset_loop();
    vctrl = VMID;
    vc1 = VMID;
    trim_filtered = 32.0;
    drift = 0.0;
    skew = 0.0;
    jitter = 0.0;
    free_ratio = 0.0;
    fb_stopped = 1'b0;
  endtask

  // Pump: charge in ns of net up time
  task automatic pump(input real net);
    if (pump_en) begin
      vc1 = clamp(vc1 + K_INTEGRAL * net / T_REF);
      vctrl = clamp(vc1 + K_PROPORTIONAL * net / T_REF);
    end
  endtask

  // Three-state detector
  bit  up_on = 1'b0;
  bit  down_on = 1'b0;
  real up_since = 0.0;
  real down_since = 0.0;

  always @(posedge ref_clk) begin
    if (down_on) begin
      pump(-($realtime - down_since));
      down_on = 1'b0;
    end else if (up_on) begin
      pump($realtime - up_since);
      up_since = $realtime;
    end else begin
      up_on = 1'b1;
      up_since = $realtime;
    end
  end

  task automatic fb_edge(input real at);
    if (up_on) begin
      pump(at - up_since);
      up_on = 1'b0;
    end else if (down_on) begin
      pump(-(at - down_since));
      down_since = at;
    end else begin
      down_on = 1'b1;
      down_since = at;
    end
  endtask

  // Presets on vctrl and vc1
  always @(ref_clk or preset) begin
    case (preset)
      2'b01: begin vctrl = VLO; vc1 = VLO; end
      2'b10: begin vctrl = VMID; vc1 = VMID; end
      2'b11: begin vctrl = VHI; vc1 = VHI; end
      default: ;
    endcase
  end

  // Trim DAC filter, bypassed by trim_load
  always @(posedge ref_clk) begin
    if (trim_load)
      trim_filtered = real'(trim);
    else
      trim_filtered = trim_filtered + (real'(trim) - trim_filtered) * (1.0 - $exp(-1.0 / TRIM_TAU));
  end

  // Window comparator, clocked on the falling edge
  initial begin
    cmp_hi = 1'b0;
    cmp_lo = 1'b0;
  end

  always @(negedge ref_clk) begin
    cmp_hi <= vctrl > VHI;
    cmp_lo <= vctrl < VLO;
  end

  // Ring and dividers: the next fb edge is one period, at the present ratio, after the last one
  real ideal_edge;
  real edge_at;
  real period;
  real spread;

  initial begin
    fb_clk = 1'b0;
    ideal_edge = T_REF;
    forever begin
      if (fb_stopped || bypass || standby) begin
        fb_clk = 1'b0;
        @(posedge ref_clk or negedge fb_stopped or negedge bypass or negedge standby);
        ideal_edge = $realtime + T_REF / ratio();
      end else begin
        spread = jitter * real'($dist_uniform(seed, -1000, 1000)) / 1000.0;
        edge_at = ideal_edge + spread;
        if (edge_at > $realtime)
          #(edge_at - $realtime);
        fb_clk = 1'b1;
        fb_edge($realtime - skew);
        period = (free_ratio > 0.0) ? T_REF / free_ratio : T_REF / ratio();
        ideal_edge = ideal_edge + period;
        #(period / 2.0);
        fb_clk = 1'b0;
      end
    end
  end

endmodule
