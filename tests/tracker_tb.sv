// Self-checking testbench of the tracker.
`timescale 1ns / 1ps

module tracker_tb;

  localparam int DECISION = 32;
  localparam int MOVE = 1024;

  int passed = 0;
  int failed = 0;

  logic ref_clk = 1'b1;
  always #10 ref_clk = !ref_clk;

  int cycle = 0;
  always @(posedge ref_clk) cycle++;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endtask

  task automatic run(input int cycles);
    repeat (cycles) @(negedge ref_clk);
  endtask

  // Tracker under test
  logic       rst_n;
  logic       enable;
  logic       cmp_hi;
  logic       cmp_lo;
  logic [5:0] trim;

  tracker dut (
    .clk    (ref_clk),
    .rst_n  (rst_n),
    .enable (enable),
    .cmp_hi (cmp_hi),
    .cmp_lo (cmp_lo),
    .trim   (trim)
  );

  // Code move monitor
  int   move_cycle[$];
  int   move_code[$];
  int   short_gaps = 0;
  int   jumps = 0;
  int   unknowns = 0;
  logic [5:0] last_trim = 6'd32;

  always @(trim) begin
    if (rst_n === 1'b1) begin
      if (move_cycle.size() > 0 && cycle - move_cycle[$] < MOVE)
        short_gaps++;
      if ($isunknown(trim) || (int'(trim) - int'(last_trim) != 1 && int'(last_trim) - int'(trim) != 1))
        jumps++;
      move_cycle.push_back(cycle);
      move_code.push_back(trim);
    end
    last_trim = trim;
  end

  always @(posedge ref_clk)
    if (rst_n === 1'b1 && $isunknown(trim))
      unknowns++;

  task automatic reset_tracker();
    @(negedge ref_clk);
    rst_n  = 1'b0;
    enable = 1'b0;
    cmp_hi = 1'b0;
    cmp_lo = 1'b0;
    run(3);
    rst_n = 1'b1;
    run(2);
    move_cycle.delete();
    move_code.delete();
  endtask

  int gaps[$];
  int codes[$];

  // Steady run from reset, leaving the cycles between code moves in gaps
  task automatic steady_run(input bit up, input int cycles);
    int start;
    reset_tracker();
    cmp_hi = up;
    cmp_lo = !up;
    enable = 1'b1;
    start = cycle;
    run(cycles);
    gaps.delete();
    codes = move_code;
    foreach (move_cycle[i])
      gaps.push_back(move_cycle[i] - (i == 0 ? start : move_cycle[i - 1]));
  endtask

  int held_count;
  bit ok;

  initial begin
    // Unknown inputs through reset
    rst_n = 1'b0;
    enable = 1'bx;
    cmp_hi = 1'bx;
    cmp_lo = 1'bx;
    run(4);
    check(trim === 6'd32, "tracker reset code is 32 with unknown inputs");

    // Window: neither flag, then both
    reset_tracker();
    enable = 1'b1;
    run(4 * MOVE);
    check(dut.count == 11'd1040 && move_code.size() == 0, "inside the window the counter holds");
    cmp_hi = 1'b1;
    cmp_lo = 1'b1;
    run(4 * MOVE);
    check(dut.count == 11'd1040 && move_code.size() == 0, "both flags set the counter holds");

    // Steady runs
    steady_run(1'b1, 16 * DECISION + 4 * MOVE + 8);
    check(codes.size() == 5 && codes[0] == 33 && codes[4] == 37, $sformatf("cmp_hi run moves the code up by one per move (%0d moves)", codes.size()));
    check(gaps.size() == 5 && gaps[0] == 16 * DECISION, "cmp_hi first move after 16 decisions");
    ok = gaps.size() == 5;
    foreach (gaps[i]) if (i > 0 && gaps[i] != MOVE) ok = 1'b0;
    check(ok, "cmp_hi moves exactly 1024 cycles apart");

    steady_run(1'b0, 17 * DECISION + 4 * MOVE + 8);
    check(codes.size() == 5 && codes[0] == 31 && codes[4] == 27, $sformatf("cmp_lo run moves the code down by one per move (%0d moves)", codes.size()));
    check(gaps.size() == 5 && gaps[0] == 17 * DECISION, "cmp_lo first move after 17 decisions");
    ok = gaps.size() == 5;
    foreach (gaps[i]) if (i > 0 && gaps[i] != MOVE) ok = 1'b0;
    check(ok, "cmp_lo moves exactly 1024 cycles apart");

    // Enable low holds
    steady_run(1'b1, 16 * DECISION + 8);
    enable = 1'b0;
    held_count = dut.count;
    run(4 * MOVE);
    check(dut.count == held_count && trim == 6'd33 && codes.size() == 1, "enable low holds the counter");
    enable = 1'b1;
    run(DECISION);
    check(dut.count == held_count + 1, "first decision 32 cycles after enable");

    // Saturation at both ends
    steady_run(1'b1, (2047 - 1040) * DECISION + 40 * DECISION);
    check(dut.count == 11'd2047 && trim == 6'd63 && codes[$] == 63, "saturates at 63");
    cmp_hi = 1'b0;
    cmp_lo = 1'b1;
    run(2047 * DECISION + 40 * DECISION);
    check(dut.count == 11'd0 && trim == 6'd0 && move_code[$] == 0, "saturates at 0");
    check(jumps == 0, $sformatf("no code jump other than one LSB (%0d seen)", jumps));
    check(short_gaps == 0, $sformatf("no two moves within 1024 cycles (%0d seen)", short_gaps));
    check(unknowns == 0, $sformatf("trim never unknown out of reset (%0d cycles)", unknowns));

    // The summary goes out from the final block, after the simulator's own fatal message
    if (failed != 0)
      $fatal(0, "tracker testbench failed");
    $finish(0);
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
