// Register file of the control logic, written and read on the reference clock. Reads are
// combinational from reg_addr. A write to an unused or read-only address, or of an N that is odd or
// outside 8 to 16, changes nothing but the sticky bad_write flag. A write that changes N or the
// search mode (search_en, force_band, force_trim) raises cold_request for one cycle.
module ctrl_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_en,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [2:0] n_sel,
  output logic       search_en,
  output logic       track_en,
  output logic       relock_en,
  output logic       force_band,
  output logic       force_trim,
  output logic       bypass,
  output logic       standby,
  output logic [3:0] band_forced,
  output logic [5:0] trim_forced,
  output logic [7:0] wait_cycles,
  output logic       cold_request,
  input  logic       lock,
  input  logic       error,
  input  logic [3:0] state,
  input  logic [3:0] band_now,
  input  logic [5:0] trim_now,
  input  logic [7:0] count
);

  localparam logic [3:0] ADDR_DIVIDE   = 4'h0;
  localparam logic [3:0] ADDR_CONTROL  = 4'h1;
  localparam logic [3:0] ADDR_BAND     = 4'h2;
  localparam logic [3:0] ADDR_TRIM     = 4'h3;
  localparam logic [3:0] ADDR_WAIT     = 4'h4;
  localparam logic [3:0] ADDR_STATUS   = 4'h8;
  localparam logic [3:0] ADDR_BAND_NOW = 4'h9;
  localparam logic [3:0] ADDR_TRIM_NOW = 4'hA;
  localparam logic [3:0] ADDR_COUNT    = 4'hB;

  logic [4:0] divide;
  logic [6:0] control;
  logic       bad_write;
  logic       write;
  logic       divide_legal;
  logic       address_writable;

  assign write        = reg_en && reg_we;
  assign divide_legal = !reg_wdata[0] && reg_wdata >= 8'd8 && reg_wdata <= 8'd16;

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL, ADDR_BAND, ADDR_TRIM, ADDR_WAIT, ADDR_STATUS: address_writable = 1'b1;
      ADDR_DIVIDE: address_writable = divide_legal;
      default:     address_writable = 1'b0;
    endcase
  end

  // Writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      divide       <= 5'd16;
      control      <= 7'h07;
      band_forced  <= 4'd8;
      trim_forced  <= 6'd32;
      wait_cycles  <= 8'd50;
      bad_write    <= 1'b0;
      cold_request <= 1'b0;
    end else begin
      cold_request <= 1'b0;
      if (write) begin
        case (reg_addr)
          ADDR_DIVIDE: begin
            if (divide_legal) begin
              divide       <= reg_wdata[4:0];
              cold_request <= reg_wdata[4:0] != divide;
            end
          end
          ADDR_CONTROL: begin
            control      <= reg_wdata[6:0];
            cold_request <= {reg_wdata[4:3], reg_wdata[0]} != {control[4:3], control[0]};
          end
          ADDR_BAND:   band_forced <= reg_wdata[3:0];
          ADDR_TRIM:   trim_forced <= reg_wdata[5:0];
          ADDR_WAIT:   wait_cycles <= reg_wdata;
          default: ;
        endcase

        if (!address_writable)
          bad_write <= 1'b1;
        else if (reg_addr == ADDR_STATUS && reg_wdata[2])
          bad_write <= 1'b0;
      end
    end
  end

  assign n_sel      = divide[3:1] - 3'd4;
  assign search_en  = control[0];
  assign track_en   = control[1];
  assign relock_en  = control[2];
  assign force_band = control[3];
  assign force_trim = control[4];
  assign bypass     = control[5];
  assign standby    = control[6];

  // Reads
  always_comb begin
    case (reg_addr)
      ADDR_DIVIDE:   reg_rdata = {3'd0, divide};
      ADDR_CONTROL:  reg_rdata = {1'b0, control};
      ADDR_BAND:     reg_rdata = {4'd0, band_forced};
      ADDR_TRIM:     reg_rdata = {2'd0, trim_forced};
      ADDR_WAIT:     reg_rdata = wait_cycles;
      ADDR_STATUS:   reg_rdata = {state, 1'b0, bad_write, error, lock};
      ADDR_BAND_NOW: reg_rdata = {4'd0, band_now};
      ADDR_TRIM_NOW: reg_rdata = {2'd0, trim_now};
      ADDR_COUNT:    reg_rdata = count;
      default:       reg_rdata = 8'd0;
    endcase
  end

endmodule
