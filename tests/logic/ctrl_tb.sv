// Self-checking bench of ctrl around the behavioural loop in analog_model.sv.
`timescale 1ns / 1fs

module ctrl_tb;

  localparam real T_REF = 20.0;

  localparam logic [3:0] DIVIDE   = 4'h0;
  localparam logic [3:0] CONTROL  = 4'h1;
  localparam logic [3:0] BAND     = 4'h2;
  localparam logic [3:0] TRIM     = 4'h3;
  localparam logic [3:0] WAIT     = 4'h4;
  localparam logic [3:0] STATUS   = 4'h8;
  localparam logic [3:0] BAND_NOW = 4'h9;
  localparam logic [3:0] TRIM_NOW = 4'hA;
  localparam logic [3:0] COUNT    = 4'hB;

  localparam logic [3:0] S_WAIT    = 4'd0;
  localparam logic [3:0] S_LOCKED  = 4'd6;

  localparam logic [1:0] NONE = 2'b00;
  localparam logic [1:0] VLO  = 2'b01;
  localparam logic [1:0] VMID = 2'b10;
  localparam logic [1:0] VHI  = 2'b11;

  localparam logic [7:0] CONTROL_RESET = 8'h07;
  localparam logic [7:0] CONTROL_FORCED = 8'h1A;
  localparam logic [7:0] CONTROL_BAND = 8'h0A;
  localparam logic [7:0] BYPASS_BIT = 8'h20;
  localparam logic [7:0] STANDBY_BIT = 8'h40;

  localparam int LOCK_LIMIT = 3000;

  // Reference clock, rising at 10 ns and every 20 ns after; held low while ref_stopped is set
  logic ref_clk = 1'b0;
  bit   ref_stopped = 1'b0;
  always #(T_REF / 2.0) ref_clk = ref_stopped ? 1'b0 : !ref_clk;

  int cycle = 0;
  always @(posedge ref_clk) cycle++;

  // Device and loop
  logic       rst_n = 1'b0;
  logic       reg_en = 1'b0;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'h0;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic       fb_clk;
  logic       cmp_hi;
  logic       cmp_lo;
  logic [3:0] band;
  logic [5:0] trim;
  logic       trim_load;
  logic [2:0] n_sel;
  logic       pump_en;
  logic [1:0] preset;
  logic       bypass;
  logic       standby;
  logic       lock;
  logic       error;

  ctrl dut (
    .ref_clk   (ref_clk),
    .fb_clk    (fb_clk),
    .rst_n     (rst_n),
    .cmp_hi    (cmp_hi),
    .cmp_lo    (cmp_lo),
    .reg_en    (reg_en),
    .reg_we    (reg_we),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .band      (band),
    .trim      (trim),
    .trim_load (trim_load),
    .n_sel     (n_sel),
    .pump_en   (pump_en),
    .preset    (preset),
    .bypass    (bypass),
    .standby   (standby),
    .lock      (lock),
    .error     (error)
  );

  analog_model model (
    .ref_clk   (ref_clk),
    .band      (band),
    .trim      (trim),
    .trim_load (trim_load),
    .n_sel     (n_sel),
    .pump_en   (pump_en),
    .preset    (preset),
    .bypass    (bypass),
    .standby   (standby),
    .fb_clk    (fb_clk),
    .cmp_hi    (cmp_hi),
    .cmp_lo    (cmp_lo)
  );

  // Checks
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string name);
    checks++;
    if (ok) begin
      $display("pass  %s", name);
    end else begin
      failures++;
      $display("FAIL  %s", name);
    end
  endtask

  // Register port. Writes start on a falling edge and land on the next rising edge.
  realtime written_at;

  task automatic write(input logic [3:0] addr, input logic [7:0] data);
    reg_en = 1'b1;
    reg_we = 1'b1;
    reg_addr = addr;
    reg_wdata = data;
    @(posedge ref_clk);
    written_at = $realtime;
    @(negedge ref_clk);
    reg_en = 1'b0;
    reg_we = 1'b0;
  endtask

  task automatic read(input logic [3:0] addr, output logic [7:0] data);
    reg_addr = addr;
    #0.1;
    data = reg_rdata;
  endtask

  task automatic run(input int cycles);
    repeat (cycles) @(negedge ref_clk);
  endtask

  // Watchers, cleared by each start
  int        release_cycle;
  int        pump_rises;
  int        error_rises;
  int        lock_falls;
  realtime   pump_rise_at;
  logic [1:0] last_preset;
  int        band_trials[$];

  always @(posedge pump_en) begin
    pump_rises++;
    pump_rise_at = $realtime;
  end
  always @(posedge error) error_rises++;

  // Window counts between the pump's release and lock
  int acquire_counts[$];
  always @(negedge ref_clk)
    if (dut.count_done && pump_en && !lock)
      acquire_counts.push_back(int'(dut.count));

  always @(negedge lock) lock_falls++;

  // Cycles with error high while watched
  bit watch_error = 1'b0;
  int error_cycles = 0;
  always @(negedge ref_clk)
    if (watch_error && error === 1'b1)
      error_cycles++;

  // Cold starts taken again after a count time-out in the search
  int retries;
  always @(posedge dut.seq.retried) retries++;

  always @(posedge ref_clk) begin
    #0.1;
    if (preset != NONE)
      last_preset = preset;
  end

  always @(band)
    if (rst_n === 1'b1 && pump_en === 1'b0 && error === 1'b0)
      band_trials.push_back(int'(band));

  // Invariants over the whole run
  int bad_pump_edge = 0;
  int load_not_pump = 0;
  int preset_with_pump = 0;
  int lock_with_error = 0;
  int unknown_outputs = 0;
  logic [28:0] outputs_now;
  int trim_jumps = 0;
  int fast_moves = 0;
  int last_move = -1;
  logic [5:0] last_trim = 6'd32;

  always @(posedge pump_en)
    if (ref_clk !== 1'b0)
      bad_pump_edge++;

  always @(negedge ref_clk) begin
    #0.1;
    if (rst_n === 1'b1) begin
      if (trim_load !== !pump_en)
        load_not_pump++;
      if (pump_en === 1'b1 && preset !== NONE)
        preset_with_pump++;
      if (lock === 1'b1 && error === 1'b1)
        lock_with_error++;
      outputs_now = {band, trim, trim_load, n_sel, pump_en, preset, bypass, standby, lock, error, reg_rdata};
      if ($isunknown(outputs_now))
        unknown_outputs++;
    end
  end

  // Tracker moves while locked: one code at a time, at least 1024 cycles apart
  always @(trim) begin
    if (rst_n === 1'b1 && lock === 1'b1) begin
      if (int'(trim) - int'(last_trim) != 1 && int'(last_trim) - int'(trim) != 1)
        trim_jumps++;
      if (last_move >= 0 && cycle - last_move < 1024)
        fast_moves++;
      last_move = cycle;
    end
    last_trim = trim;
  end

  always @(negedge lock) last_move = -1;

  // Reset with the loop at a given target, released on a falling edge
  task automatic start(input real target);
    @(negedge ref_clk);
    rst_n = 1'b0;
    reg_en = 1'b0;
    reg_we = 1'b0;
    model.reset_loop();
    model.target = target;
    run(3);
    rst_n = 1'b1;
    release_cycle = cycle;
    pump_rises = 0;
    acquire_counts.delete();
    error_rises = 0;
    lock_falls = 0;
    retries = 0;
    last_preset = NONE;
    band_trials.delete();
    band_trials.push_back(int'(band));
  endtask

  // Registers are writable from the third rising edge after release.
  task automatic start_writable(input real target);
    start(target);
    run(2);
  endtask

  task automatic wait_lock(input int limit, output int took);
    int from;
    from = cycle;
    while (lock !== 1'b1 && cycle - from < limit)
      @(negedge ref_clk);
    took = (lock === 1'b1) ? cycle - from : -1;
  endtask

  task automatic wait_error(input int limit, output int took);
    int from;
    from = cycle;
    while (error !== 1'b1 && cycle - from < limit)
      @(negedge ref_clk);
    took = (error === 1'b1) ? cycle - from : -1;
  endtask

  task automatic wait_unlock(input int limit, output int took);
    int from;
    from = cycle;
    while (lock === 1'b1 && cycle - from < limit)
      @(negedge ref_clk);
    took = (lock !== 1'b1) ? cycle - from : -1;
  endtask

  // Lock with the status registers read back
  task automatic expect_lock(input string name, input int expected_band);
    int took;
    logic [7:0] data;
    wait_lock(LOCK_LIMIT, took);
    check(took >= 0, $sformatf("%s: lock declared (%0d cycles)", name, took));
    if (expected_band >= 0)
      check(int'(band) == expected_band, $sformatf("%s: band %0d, expected %0d", name, band, expected_band));
    run(2);
    read(STATUS, data);
    check(data == {S_LOCKED, 4'b0001}, $sformatf("%s: STATUS 0x%02h while locked", name, data));
    read(COUNT, data);
    check(data == 8'd64, $sformatf("%s: COUNT %0d while locked", name, data));
    read(BAND_NOW, data);
    check(data == {4'd0, band}, $sformatf("%s: BAND_NOW %0d", name, data));
    read(TRIM_NOW, data);
    check(data == {2'd0, trim}, $sformatf("%s: TRIM_NOW %0d", name, data));
  endtask

  task automatic expect_error(input string name, input int expected_band);
    int took;
    wait_error(LOCK_LIMIT, took);
    check(took >= 0, $sformatf("%s: error raised (%0d cycles)", name, took));
    check(int'(band) == expected_band, $sformatf("%s: band %0d kept, expected %0d", name, band, expected_band));
    run(2000);
    check(pump_rises == 0 && pump_en == 1'b0, $sformatf("%s: pump never released (%0d releases)", name, pump_rises));
    check(error == 1'b1 && lock == 1'b0, $sformatf("%s: error held, lock low 2000 cycles later", name));
  endtask

  // Locked in forced band 8, then standby set and released with fb held stopped
  task automatic forced_standby_release(input string name);
    start_writable(8.4);
    write(BAND, 8'd8);
    write(CONTROL, CONTROL_BAND);
    expect_lock(name, 8);
    write(CONTROL, CONTROL_BAND | STANDBY_BIT);
    run(100);
    model.fb_stopped = 1'b1;
    retries = 0;
    error_rises = 0;
    pump_rises = 0;
    write(CONTROL, CONTROL_BAND);
  endtask

  // Locked, then the reference stopped for 2 us just after a rising edge
  task automatic stop_reference_locked(input string name);
    start_writable(8.4);
    expect_lock(name, 8);
    run(40);
    @(posedge ref_clk);
    ref_stopped = 1'b1;
    #2000;
  endtask

  // Cases
  int         took;
  int         from;
  realtime    stop_at;
  realtime    lock_off_at;
  realtime    error_on_at;
  int         cycles_in_wait;
  int         search_cycles;
  logic [7:0] data;
  logic [5:0] trim_held;
  bit         ok;
  int         n_list[5] = '{8, 10, 12, 14, 16};
  real        target_list[5] = '{3.4, 5.6, 8.4, 10.6, 12.4};
  int         band_list[5] = '{3, 6, 8, 11, 12};
  logic [1:0] preset_list[5] = '{VLO, VHI, VLO, VHI, VLO};
  logic [7:0] illegal_n[3] = '{8'd9, 8'd18, 8'd6};
  real        drift_rate;
  int         trim_peak;
  bit         trim_wrapped;
  bit         trim_reversed;
  logic [7:0] mode_bits[2] = '{BYPASS_BIT, STANDBY_BIT};
  string      mode_names[2] = '{"bypass", "standby"};
  int         stop_after[2] = '{1, 4};

  initial begin
    // Reset values and the bias wait
    start(8.4);
    #0.1;
    check(band == 4'd8 && trim == 6'd32 && trim_load && n_sel == 3'd4 && !pump_en && preset == VMID &&
          !bypass && !standby && !lock && !error, "reset: outputs at their reset values");
    read(DIVIDE, data);
    check(data == 8'd16, $sformatf("reset: DIVIDE %0d", data));
    read(CONTROL, data);
    check(data == CONTROL_RESET, $sformatf("reset: CONTROL 0x%02h", data));
    read(BAND, data);
    check(data == 8'd8, $sformatf("reset: BAND %0d", data));
    read(TRIM, data);
    check(data == 8'd32, $sformatf("reset: TRIM %0d", data));
    read(WAIT, data);
    check(data == 8'd50, $sformatf("reset: WAIT %0d", data));
    read(STATUS, data);
    check(data == 8'h00, $sformatf("reset: STATUS 0x%02h", data));
    cycles_in_wait = 0;
    read(STATUS, data);
    while (data[7:4] == S_WAIT && cycles_in_wait < 200) begin
      @(negedge ref_clk);
      cycles_in_wait++;
      read(STATUS, data);
    end
    check(cycles_in_wait == 52, $sformatf("reset: bias wait of 50 cycles after a two-cycle synchroniser (%0d)", cycles_in_wait));
    from = cycle;
    while (preset != VLO && preset != VHI && cycle - from < 1000)
      @(negedge ref_clk);
    search_cycles = cycle - from;
    $display("search_cycles = %0d", search_cycles);
    check(search_cycles >= 5 * 54 && search_cycles <= 5 * 62, $sformatf("reset: five search steps in %0d cycles", search_cycles));
    check(band_trials.size() >= 4 && band_trials[0] == 8 && band_trials[1] == 12 && band_trials[2] == 10 && band_trials[3] == 9,
          "reset: search order 8, 12, 10, 9 for a target at 8.4");
    while (pump_rises == 0 && cycle - from < 1000)
      @(negedge ref_clk);
    $display("release_cycles = %0d", cycle - release_cycle);
    expect_lock("reset", 8);
    ok = acquire_counts.size() >= 4;
    for (int k = 1; k <= 4 && ok; k++)
      ok = acquire_counts[acquire_counts.size() - k] == 64;
    if (acquire_counts.size() > 4)
      ok = ok && acquire_counts[acquire_counts.size() - 5] != 64;
    check(ok, $sformatf("reset: lock declared on the fourth window of 64 in a row (%0d windows)", acquire_counts.size()));

    // Lock at every N
    foreach (n_list[i]) begin
      start_writable(target_list[i]);
      if (n_list[i] != 16)
        write(DIVIDE, 8'(n_list[i]));
      expect_lock($sformatf("N = %0d", n_list[i]), band_list[i]);
      check(int'(n_sel) == (n_list[i] - 8) / 2, $sformatf("N = %0d: n_sel %0d", n_list[i], n_sel));
      check(last_preset == preset_list[i], $sformatf("N = %0d: preset %b before release, expected %b", n_list[i], last_preset, preset_list[i]));
      check(trim == 6'd32, $sformatf("N = %0d: trim %0d at lock", n_list[i], trim));
    end

    // Targets outside the bank, at both N ends
    start_writable(-3.5);
    expect_error("target 3.5 bands above band 0, N = 16", 0);
    start_writable(-3.5);
    write(DIVIDE, 8'd8);
    expect_error("target 3.5 bands above band 0, N = 8", 0);
    start_writable(18.5);
    expect_error("target 3.5 bands below band 15, N = 16", 15);
    start_writable(18.5);
    write(DIVIDE, 8'd8);
    expect_error("target 3.5 bands below band 15, N = 8", 15);

    // Targets in the end bands
    start(0.0);
    expect_lock("target at band 0", 0);
    start(15.0);
    expect_lock("target at band 15", 15);
    start(-0.4);
    expect_lock("target 0.4 band above band 0", 0);
    check(error == 1'b0 && error_rises == 0, "target 0.4 band above band 0: no error");
    start(15.4);
    expect_lock("target 0.4 band below band 15", 15);
    check(error == 1'b0 && error_rises == 0, "target 0.4 band below band 15: no error");

    // fb 3 % slow and 3 % fast at the first step
    start(8.0 - $ln(1.03) / $ln(1.06));
    expect_lock("fb 3 % slow at band 8", -1);
    check(band == 4'd7 || band == 4'd8, $sformatf("fb 3 %% slow at band 8: band %0d, expected 7 or 8", band));
    check(band_trials.size() > 1 && band_trials[1] == 4, $sformatf("fb 3 %% slow at band 8: second step at band 4 (%0d)",
          band_trials.size() > 1 ? band_trials[1] : -1));
    start(8.0 + $ln(1.03) / $ln(1.06));
    expect_lock("fb 3 % fast at band 8", -1);
    check(band == 4'd8 || band == 4'd9, $sformatf("fb 3 %% fast at band 8: band %0d, expected 8 or 9", band));
    check(band_trials.size() > 1 && band_trials[1] == 12, $sformatf("fb 3 %% fast at band 8: second step at band 12 (%0d)",
          band_trials.size() > 1 ? band_trials[1] : -1));

    // fb within 40 ps of the reference, with jitter
    start(8.4);
    model.skew = 0.039;
    model.jitter = 0.015;
    expect_lock("fb 39 ps late", 8);
    lock_falls = 0;
    run(30 * 70);
    check(lock == 1'b1 && lock_falls == 0, $sformatf("fb 39 ps late: lock held 30 windows (%0d drops)", lock_falls));
    start(8.4);
    model.skew = -0.039;
    model.jitter = 0.015;
    expect_lock("fb 39 ps early", 8);
    lock_falls = 0;
    run(30 * 70);
    check(lock == 1'b1 && lock_falls == 0, $sformatf("fb 39 ps early: lock held 30 windows (%0d drops)", lock_falls));

    start(8.4);
    model.jitter = 0.030;
    expect_lock("fb on the reference edge, 30 ps jitter", 8);
    lock_falls = 0;
    run(30 * 70);
    check(lock == 1'b1 && lock_falls == 0, $sformatf("fb on the reference edge, 30 ps jitter: lock held 30 windows (%0d drops)", lock_falls));

    // Steady 1 % error: the first slip comes 100 cycles after the error starts
    start(8.4);
    expect_lock("1 % fast", 8);
    run(10);
    model.free_ratio = 1.01;
    wait_unlock(1000, took);
    check(took >= 100 && took <= 400, $sformatf("1 %% fast: lock dropped %0d cycles after the error began, first slip at 100", took));
    run(1);
    read(STATUS, data);
    check(data[7:4] == S_WAIT && trim_load && !pump_en, "1 % fast: loss of lock starts a cold start");
    start(8.4);
    expect_lock("1 % slow", 8);
    run(10);
    model.free_ratio = 0.99;
    wait_unlock(1000, took);
    check(took >= 100 && took <= 400, $sformatf("1 %% slow: lock dropped %0d cycles after the error began, first slip at 100", took));

    // Tracker disabled: vctrl sits below the window, and the trim holds
    start_writable(8.4);
    write(CONTROL, CONTROL_RESET & ~8'h02);
    expect_lock("tracker disabled", 8);
    run(2000);
    check(lock && trim == 6'd32 && cmp_lo, $sformatf("tracker disabled: trim held at %0d for 2000 cycles below the window", trim));

    // Relock disabled: the loop keeps pumping without the tracker, until the acquisition limit
    start_writable(8.4);
    write(CONTROL, CONTROL_RESET & ~8'h04);
    expect_lock("relock disabled", 8);
    trim_held = trim;
    model.free_ratio = 1.01;
    wait_unlock(1000, took);
    check(took >= 0, $sformatf("relock disabled: lock dropped (%0d cycles)", took));
    run(3000);
    read(STATUS, data);
    check(pump_en && data[7:4] == 4'd5 && band == 4'd8 && trim == trim_held && !error,
          $sformatf("relock disabled: pump on, no search, tracker held at %0d (trim %0d, state %0d)", trim_held, trim, data[7:4]));
    wait_error(3000, took);
    run(1);
    check(took >= 0 && !pump_en, $sformatf("relock disabled: error after 64 windows without lock (%0d cycles more)", took));

    // fb stopped while locked and during the search
    start(8.4);
    expect_lock("fb stopped while locked", 8);
    model.fb_stopped = 1'b1;
    wait_error(300, took);
    check(took >= 0, $sformatf("fb stopped while locked: error raised (%0d cycles)", took));
    run(1);
    check(lock == 1'b0 && pump_en == 1'b0, "fb stopped while locked: lock and pump off");
    start(8.4);
    expect_lock("fb stopped between two windows", 8);
    @(posedge dut.count_done);
    model.fb_stopped = 1'b1;
    wait_error(300, took);
    check(took >= 0, $sformatf("fb stopped between two windows: error raised (%0d cycles)", took));
    start(8.4);
    run(52 + 80);
    check(band_trials.size() == 2, $sformatf("fb stopped during the search: stopped in the second step (%0d steps)", band_trials.size()));
    model.fb_stopped = 1'b1;
    wait_error(300, took);
    check(took >= 0, $sformatf("fb stopped during the search: error raised (%0d cycles)", took));
    run(1000);
    check(pump_rises == 0 && error == 1'b1, "fb stopped during the search: pump never released, error held");
    check(retries == 1, $sformatf("fb stopped during the search: one retry before error (%0d)", retries));

    // fb never starting: a second cold start, then error
    start(8.4);
    model.fb_stopped = 1'b1;
    wait_error(1000, took);
    $display("fb_never_error_cycles = %0d", took);
    check(took >= 0 && retries == 1, $sformatf("fb never starting: error after one retry (%0d cycles, %0d retries)", took, retries));
    check(took > 52 + 50, $sformatf("fb never starting: no error before the second bias wait (%0d cycles)", took));
    run(1000);
    check(pump_rises == 0 && error && !lock, "fb never starting: pump never released, error held");

    // fb starting 1.5 us after reset, inside the first search count: the retry finds it
    start(8.4);
    model.fb_stopped = 1'b1;
    fork
      #1500 model.fb_stopped = 1'b0;
    join_none
    expect_lock("fb starting 1.5 us after reset", 8);
    check(error_rises == 0 && retries == 1, $sformatf("fb starting 1.5 us after reset: no error, one retry (%0d errors, %0d retries)",
          error_rises, retries));

    // Reference stopping while locked, then returning
    start(8.4);
    expect_lock("reference stopped", 8);
    run(40);
    @(posedge ref_clk);
    from = cycle;
    ref_stopped = 1'b1;
    stop_at = $realtime;
    fork
      begin
        wait (lock === 1'b0);
        lock_off_at = $realtime;
      end
      begin
        wait (error === 1'b1);
        error_on_at = $realtime;
      end
    join
    $display("ref_loss_lock_ns = %0.1f", lock_off_at - stop_at);
    $display("ref_loss_error_ns = %0.1f", error_on_at - stop_at);
    check(lock_off_at - stop_at <= 300.0 && !pump_en,
          $sformatf("reference stopped: lock and pump off %0.1f ns after the last reference edge", lock_off_at - stop_at));
    check(error_on_at - stop_at <= 300.0, $sformatf("reference stopped: error %0.1f ns after the last reference edge", error_on_at - stop_at));
    #2000;
    check(!lock && !pump_en && error && trim_load, "reference stopped: lock and pump off, error held 2 us later");
    ref_stopped = 1'b0;
    run(10);
    check(!error && !pump_en && !lock, "reference returned: error cleared, a cold start under way");
    expect_lock("reference returned", 8);
    check(error_rises == 1, $sformatf("reference returned: error raised once (%0d)", error_rises));

    // Bypass in and out
    start_writable(8.4);
    expect_lock("bypass", 8);
    trim_held = trim;
    write(CONTROL, CONTROL_RESET | BYPASS_BIT);
    run(2);
    check(bypass && !lock && !pump_en && preset == VMID, "bypass: bypass set, lock and pump off, vctrl held at vmid within two cycles");
    error_rises = 0;
    run(3000);
    check(error_rises == 0 && !error, "bypass: no time-out in 3000 cycles with fb stopped");
    check(dut.counter.window == 1'b0 && pump_rises == 1 && trim == trim_held, "bypass: no count, pump and tracker stopped");
    write(CONTROL, CONTROL_RESET);
    run(2);
    read(STATUS, data);
    check(!bypass && trim_load && data[7:4] == S_WAIT && preset == VMID && trim == 6'd32, "bypass: leaving it starts a cold start");
    expect_lock("bypass: relock", 8);

    // Standby in and out
    start_writable(8.4);
    expect_lock("standby", 8);
    write(CONTROL, CONTROL_RESET | STANDBY_BIT);
    run(2);
    check(standby && !bypass && !lock && !pump_en && preset == NONE, "standby: standby set, lock, pump and preset off within two cycles");
    error_rises = 0;
    run(3000);
    check(error_rises == 0 && !error && pump_rises == 1, "standby: no time-out and no release in 3000 cycles");
    write(CONTROL, CONTROL_RESET);
    run(2);
    read(STATUS, data);
    check(!standby && trim_load && data[7:4] == S_WAIT && preset == VMID, "standby: leaving it starts a cold start");
    expect_lock("standby: relock", 8);

    // Forced band, standby released and fb starting 1.6 us later: one retry, then lock
    forced_standby_release("forced band 8");
    fork
      #1600 model.fb_stopped = 1'b0;
    join_none
    expect_lock("forced band 8, fb 1.6 us after the standby release", 8);
    check(error_rises == 0 && retries == 1 && pump_rises == 2,
          $sformatf("forced band 8, fb 1.6 us after the standby release: one retry, no error (%0d retries, %0d errors, %0d releases)",
          retries, error_rises, pump_rises));

    // Forced band, standby released and fb never starting: error after the retry
    forced_standby_release("forced band 8, fb never starting");
    wait_error(1000, took);
    $display("forced_fb_never_error_cycles = %0d", took);
    check(took > 2 * 50 && retries == 1,
          $sformatf("forced band 8, fb never starting: error after one retry and a second bias wait (%0d cycles, %0d retries)", took, retries));
    run(1000);
    check(error && !lock && !pump_en && error_rises == 1, "forced band 8, fb never starting: error held, lock and pump off");

    // Reference stopped while locked, returned, then bypass or standby written on its second edge
    foreach (mode_bits[i]) begin
      stop_reference_locked($sformatf("reference back before %s", mode_names[i]));
      check(!lock && error && !pump_en && dut.ref_lost,
            $sformatf("reference back before %s: lock 0, error 1, ref_lost 1 while it is stopped", mode_names[i]));
      ref_stopped = 1'b0;
      @(posedge ref_clk);
      write(CONTROL, CONTROL_RESET | mode_bits[i]);
      run(3);
      check(!error, $sformatf("reference back before %s: error low three cycles after the write", mode_names[i]));
      error_rises = 0;
      error_cycles = 0;
      watch_error = 1'b1;
      run(3000);
      check(error_cycles == 0 && !lock && !pump_en,
            $sformatf("reference back before %s: error low, lock and pump off through 3000 cycles of it (%0d cycles with error)",
            mode_names[i], error_cycles));
      check(dut.ref_lost, $sformatf("reference back before %s: ref_lost held until the bias wait after it", mode_names[i]));
      write(CONTROL, CONTROL_RESET);
      expect_lock($sformatf("reference back before %s: relock after it", mode_names[i]), 8);
      watch_error = 1'b0;
      check(error_cycles == 0 && error_rises == 0 && !dut.ref_lost,
            $sformatf("reference back before %s: no error from the write to lock, ref_lost cleared (%0d cycles, %0d rises)",
            mode_names[i], error_cycles, error_rises));
    end

    // The same, with the reference stopping again just after bypass is left: the new loss shows
    foreach (stop_after[i]) begin
      stop_reference_locked($sformatf("reference lost again %0d cycles after bypass", stop_after[i]));
      ref_stopped = 1'b0;
      @(posedge ref_clk);
      write(CONTROL, CONTROL_RESET | BYPASS_BIT);
      run(100);
      write(CONTROL, CONTROL_RESET);
      repeat (stop_after[i] - 1) @(posedge ref_clk);
      ref_stopped = 1'b1;
      #1000;
      check(error && !lock && !pump_en,
            $sformatf("reference lost again %0d cycles after bypass: error raised, lock and pump off", stop_after[i]));
      ref_stopped = 1'b0;
      expect_lock($sformatf("reference lost again %0d cycles after bypass: relock", stop_after[i]), 8);
    end

    // N changed while locked
    start_writable(8.4);
    expect_lock("N from 16 to 12", 8);
    model.target = 6.6;
    write(DIVIDE, 8'd12);
    run(1);
    read(STATUS, data);
    check(!lock && !pump_en && trim_load && n_sel == 3'd2 && data[7:4] == S_WAIT, "N from 16 to 12: cold start at once");
    expect_lock("N from 16 to 12: relock", 7);

    // Reset in the middle of the search
    start(8.4);
    from = cycle;
    while (band_trials.size() < 3 && cycle - from < 400)
      @(negedge ref_clk);
    run(20);
    #3.7;
    rst_n = 1'b0;
    #0.5;
    check(!pump_en && trim_load && band == 4'd8 && trim == 6'd32 && preset == VMID && !lock && !error,
          "reset in the search: outputs reset without a clock edge");
    run(3);
    rst_n = 1'b1;
    band_trials.delete();
    band_trials.push_back(int'(band));
    expect_lock("reset in the search: relock", 8);
    check(band_trials.size() >= 2 && band_trials[0] == 8 && band_trials[1] == 12, "reset in the search: search restarts at band 8");

    // Register errors, while locked so that a cold start would show
    start_writable(8.4);
    expect_lock("register errors", 8);
    lock_falls = 0;
    write(4'h5, 8'h55);
    read(STATUS, data);
    check(data[2] == 1'b1, "unused address: bad_write set");
    write(STATUS, 8'h00);
    read(STATUS, data);
    check(data[2] == 1'b1, "bad_write holds through a write of 0");
    write(STATUS, 8'h04);
    read(STATUS, data);
    check(data[2] == 1'b0, "bad_write cleared by writing 1");
    write(COUNT, 8'h12);
    read(STATUS, data);
    check(data[2] == 1'b1, "read-only address: bad_write set");
    write(STATUS, 8'h04);
    foreach (illegal_n[i]) begin
      write(DIVIDE, illegal_n[i]);
      read(STATUS, data);
      ok = data[2];
      read(DIVIDE, data);
      check(ok && data == 8'd16 && n_sel == 3'd4, $sformatf("DIVIDE = %0d ignored, bad_write set", illegal_n[i]));
      write(STATUS, 8'h04);
    end
    read(CONTROL, data);
    ok = data == CONTROL_RESET;
    read(BAND, data);
    ok = ok && data == 8'd8;
    read(TRIM, data);
    ok = ok && data == 8'd32;
    read(WAIT, data);
    ok = ok && data == 8'd50;
    check(ok, "register errors: every register unchanged");
    check(lock && lock_falls == 0, "register errors: lock held, no cold start");

    // Forced mode as the transistor loop bench drives it
    start_writable(5.4);
    write(DIVIDE, 8'd16);
    write(BAND, 8'd5);
    write(TRIM, 8'd32);
    write(WAIT, 8'd0);
    write(CONTROL, CONTROL_FORCED);
    check(band == 4'd5, $sformatf("forced: band %0d right after the CONTROL write", band));
    from = cycle;
    ok = 1'b1;
    @(posedge ref_clk);
    while (pump_rises == 0 && cycle - from < 20) begin
      #0.1;
      if (preset != NONE)
        ok = 1'b0;
      @(posedge ref_clk or posedge pump_en);
    end
    check(pump_rises == 1 && pump_rise_at - written_at <= 4.5 * T_REF,
          $sformatf("forced: pump released %0.1f cycles after the last write", (pump_rise_at - written_at) / T_REF));
    check(ok, "forced: no preset from the cycle after the CONTROL write");
    check(trim == 6'd32 && !trim_load, "forced: trim 32 loaded, trim_load low");
    expect_lock("forced", 5);

    // Drift that runs the trim to its top end while locked
    start(8.05);
    expect_lock("drift to trim 63", 8);
    lock_falls = 0;
    for (int k = 0; k < 2000; k++) begin
      model.drift = model.drift - 0.012 / 2000.0;
      @(negedge ref_clk);
    end
    drift_rate = 0.0006 / 1024.0;
    trim_peak = int'(trim);
    trim_wrapped = 1'b0;
    trim_reversed = 1'b0;
    from = cycle;
    while (trim != 6'd63 && cycle - from < 60000) begin
      model.drift = model.drift - drift_rate;
      @(negedge ref_clk);
      if (int'(trim) < trim_peak)
        trim_reversed = 1'b1;
      if (int'(trim) > trim_peak)
        trim_peak = int'(trim);
    end
    check(trim == 6'd63, $sformatf("drift to trim 63: reached in %0d cycles (trim %0d)", cycle - from, trim));
    check(!trim_reversed, "drift to trim 63: trim never stepped back");
    check(lock_falls == 0 && lock, "drift to trim 63: lock held while the trim followed");
    for (int k = 0; k < 4000; k++) begin
      model.drift = model.drift - drift_rate;
      @(negedge ref_clk);
      if (trim != 6'd63)
        trim_wrapped = 1'b1;
    end
    check(!trim_wrapped && trim == 6'd63, "drift to trim 63: saturates at 63, no wrap");
    write(DIVIDE, 8'd14);
    run(2);
    check(trim == 6'd32 && trim_load && !pump_en, $sformatf("drift to trim 63: a cold start loads trim 32 (%0d)", trim));

    // Drift that runs a forced trim to its bottom end
    start_writable(8.4);
    write(BAND, 8'd8);
    write(TRIM, 8'd4);
    write(CONTROL, CONTROL_FORCED);
    expect_lock("forced trim 4 to 0", 8);
    lock_falls = 0;
    for (int k = 0; k < 2000; k++) begin
      model.drift = model.drift + 0.012 / 2000.0;
      @(negedge ref_clk);
    end
    trim_peak = int'(trim);
    trim_reversed = 1'b0;
    trim_wrapped = 1'b0;
    from = cycle;
    while (trim != 6'd0 && cycle - from < 20000) begin
      model.drift = model.drift + drift_rate;
      @(negedge ref_clk);
      if (int'(trim) > trim_peak)
        trim_reversed = 1'b1;
      if (int'(trim) < trim_peak)
        trim_peak = int'(trim);
    end
    check(trim == 6'd0, $sformatf("forced trim 4 to 0: reached in %0d cycles (trim %0d)", cycle - from, trim));
    check(!trim_reversed && lock_falls == 0, "forced trim 4 to 0: trim never stepped back, lock held");
    for (int k = 0; k < 4000; k++) begin
      model.drift = model.drift + drift_rate;
      @(negedge ref_clk);
      if (trim != 6'd0)
        trim_wrapped = 1'b1;
    end
    check(!trim_wrapped && trim == 6'd0, "forced trim 4 to 0: saturates at 0, no wrap");

    // Invariants
    check(bad_pump_edge == 0, $sformatf("pump_en rises only on falling reference edges (%0d seen)", bad_pump_edge));
    check(load_not_pump == 0, $sformatf("trim_load is high whenever the pump is off (%0d cycles not)", load_not_pump));
    check(preset_with_pump == 0, $sformatf("no preset while the pump runs (%0d cycles)", preset_with_pump));
    check(lock_with_error == 0, $sformatf("lock and error never together (%0d cycles)", lock_with_error));
    check(unknown_outputs == 0, $sformatf("no unknown output out of reset (%0d cycles)", unknown_outputs));
    check(trim_jumps == 0, $sformatf("trim moves one code at a time while locked (%0d jumps)", trim_jumps));
    check(fast_moves == 0, $sformatf("trim moves at least 1024 cycles apart while locked (%0d closer)", fast_moves));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("logic bench complete");
    $finish(0);
  end

  // Cycle budget of the whole bench
  initial begin
    #(T_REF * 400000.0);
    $display("FAIL  bench did not finish within 400000 cycles");
    $display("failures = %0d", failures + 1);
    $finish(0);
  end

endmodule
