// APB3 register block on the host clock.
module sfs_regs (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // settings
  output logic [20:0] fcw,
  output logic        enable,
  output logic        dither,
  output logic        word_toggle,    // flips on every accepted FREQ write

  // status from ref_clk
  input  logic        status_lock,
  input  logic        status_cal_fail,
  input  logic [2:0]  status_state,
  input  logic [2:0]  status_band,
  input  logic [5:0]  status_icp,
  input  logic [15:0] status_kvco,

  // watchdog on div_clk
  input  logic        loss_toggle,
  input  logic        ref_missing
);

  localparam logic [7:0]  ADDR_FREQ   = 8'h00;
  localparam logic [7:0]  ADDR_CTRL   = 8'h04;
  localparam logic [7:0]  ADDR_STATUS = 8'h08;
  localparam logic [7:0]  ADDR_KVCO   = 8'h0C;

  localparam logic [31:0] FCW_MIN   = 32'd1635778;
  localparam logic [31:0] FCW_MAX   = 32'd1719665;
  localparam logic [20:0] FCW_RESET = 21'd1677722;

  // DECODE
  logic setup, access, known, word_ok, error;

  assign setup   = psel & ~penable;
  assign access  = psel & penable;
  assign known   = paddr == ADDR_FREQ || paddr == ADDR_CTRL || paddr == ADDR_STATUS ||
                   paddr == ADDR_KVCO;
  assign word_ok = pwdata >= FCW_MIN && pwdata <= FCW_MAX;
  assign error   = !known || (pwrite && paddr == ADDR_FREQ && !word_ok);
  assign pready  = 1'b1;

  // WATCHDOG EVENTS
  logic [1:0] watchdog_sync;
  logic       loss_seen, loss_event, missing;

  sfs_sync #(.WIDTH(2)) watchdog_in (
    .clk(pclk), .rst_n, .d({loss_toggle, ref_missing}), .q(watchdog_sync));

  assign missing    = watchdog_sync[0];
  assign loss_event = watchdog_sync[1] != loss_seen;

  // STATUS WORD
  logic        ref_lost, word_error;
  logic [31:0] status;

  assign status = {10'd0, status_icp, 5'd0, status_band, 1'b0, status_state,
                   word_error, ref_lost, status_cal_fail, status_lock & ~missing};

  // REGISTERS
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      fcw         <= FCW_RESET;
      enable      <= 1'b0;
      dither      <= 1'b1;
      word_toggle <= 1'b0;
      ref_lost    <= 1'b0;
      word_error  <= 1'b0;
      loss_seen   <= 1'b0;
    end else begin
      loss_seen <= watchdog_sync[1];

      if (access && pwrite && paddr == ADDR_FREQ) begin
        if (word_ok) begin
          fcw         <= pwdata[20:0];
          word_toggle <= ~word_toggle;
        end
      end

      if (access && pwrite && paddr == ADDR_CTRL) begin
        enable <= pwdata[0];
        dither <= pwdata[1];
      end

      if (access && pwrite && paddr == ADDR_FREQ && !word_ok) word_error <= 1'b1;
      else if (access && pwrite && paddr == ADDR_STATUS && pwdata[3]) word_error <= 1'b0;

      if (loss_event) ref_lost <= 1'b1;
      else if (access && pwrite && paddr == ADDR_STATUS && pwdata[2]) ref_lost <= 1'b0;
    end

  // READ DATA AND ERROR
  // Both are taken in the setup cycle, so they are registered and stable
  // through the access cycle with pready held high.
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      prdata  <= '0;
      pslverr <= 1'b0;
    end else begin
      pslverr <= setup & error;
      if (setup && !pwrite)
        case (paddr)
          ADDR_FREQ:   prdata <= {11'd0, fcw};
          ADDR_CTRL:   prdata <= {30'd0, dither, enable};
          ADDR_STATUS: prdata <= status;
          ADDR_KVCO:   prdata <= {16'd0, status_kvco};
          default:     prdata <= '0;
        endcase
    end

endmodule
