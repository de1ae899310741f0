// Reset test of ctrl: every output bit must be known while rst_n is low, whatever the other inputs do.
`timescale 1ns / 1fs

module reset_tb;

  localparam real T_REF = 20.0;
  localparam int  EDGES = 4;
  localparam int  RANDOM_CYCLES = 64;

  logic       ref_clk = 1'b0;
  logic       fb_clk;
  logic       rst_n;
  logic       cmp_hi;
  logic       cmp_lo;
  logic       reg_en;
  logic       reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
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

  always #(T_REF / 2.0) ref_clk = !ref_clk;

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

  logic [28:0] outputs_now;
  int unknowns = 0;
  int samples = 0;
  int seed = 20240;

  task automatic count_unknowns(input string phase);
    int found = 0;
    outputs_now = {reg_rdata, band, trim, trim_load, n_sel, pump_en, preset, bypass, standby, lock, error};
    for (int k = 0; k < $bits(outputs_now); k++)
      if (outputs_now[k] !== 1'b0 && outputs_now[k] !== 1'b1)
        found++;
    if (found != 0)
      $display("FAIL  %s: %0d output bits unknown (%b)", phase, found, outputs_now);
    unknowns += found;
    samples++;
  endtask

  task automatic drive(input logic level);
    fb_clk = level;
    cmp_hi = level;
    cmp_lo = level;
    reg_en = level;
    reg_we = level;
    reg_addr = {4{level}};
    reg_wdata = {8{level}};
  endtask

  task automatic drive_random();
    fb_clk = $dist_uniform(seed, 0, 1);
    cmp_hi = $dist_uniform(seed, 0, 1);
    cmp_lo = $dist_uniform(seed, 0, 1);
    reg_en = $dist_uniform(seed, 0, 1);
    reg_we = $dist_uniform(seed, 0, 1);
    reg_addr = 4'($dist_uniform(seed, 0, 15));
    reg_wdata = 8'($dist_uniform(seed, 0, 255));
  endtask

  initial begin
    // rst_n falls from unknown, as a pin does at power-up
    rst_n = 1'bx;
    drive(1'b0);
    #1 rst_n = 1'b0;
    repeat (EDGES) @(posedge ref_clk);
    #1 count_unknowns("inputs at 0");

    drive(1'b1);
    repeat (EDGES) @(posedge ref_clk);
    #1 count_unknowns("inputs at 1");

    repeat (RANDOM_CYCLES) begin
      @(negedge ref_clk);
      drive_random();
      #3 fb_clk = !fb_clk;
      @(posedge ref_clk);
      #1 count_unknowns("random inputs");
    end

    $display("samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset test complete");
    $finish(0);
  end

endmodule
