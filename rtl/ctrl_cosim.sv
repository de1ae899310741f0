// ctrl for d_cosim, with one input and one output vector because the Verilator build reorders ports.
module ctrl_cosim (
  input  logic [18:0] in,
  output logic [20:0] out
);

  logic       ref_clk;
  logic       fb_clk;
  logic       rst_n;
  logic       cmp_hi;
  logic       cmp_lo;
  logic       reg_en;
  logic       reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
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

  // The analog decks do not read the registers back.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  assign {ref_clk, fb_clk, rst_n, cmp_hi, cmp_lo, reg_en, reg_we, reg_addr, reg_wdata} = in;

  ctrl ctrl (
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

  assign out = {band, trim, trim_load, n_sel, pump_en, preset, bypass, standby, lock, error};

endmodule
