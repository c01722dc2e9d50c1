// Control logic of the synthesizer: registers, calibration sequencer, lock detector and modulator.
module sfs_ctrl (
  input  logic        rst_n,
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        wide,
  input  logic        vt_low,
  input  logic        vt_high,
  output logic        en,
  output logic [2:0]  band,
  output logic [5:0]  icp,
  output logic [1:0]  vt_sel,
  output logic [3:0]  p,
  output logic        lock
);

  localparam logic [20:0] FCW_RESET = 21'd1677722;
  localparam logic [1:0]  VT_MID    = 2'd1;

  // RESETS
  // The run resets also follow en, so the div_clk side, which stops with the
  // oscillator, is held at its OFF values without a clock.
  logic pclk_rst_n, ref_rst_n, div_rst_n, ref_run_rst_n, div_run_rst_n;

  sfs_rst_sync pclk_reset    (.clk(pclk),    .arst_n(rst_n),      .rst_n(pclk_rst_n));
  sfs_rst_sync ref_reset     (.clk(ref_clk), .arst_n(rst_n),      .rst_n(ref_rst_n));
  sfs_rst_sync div_reset     (.clk(div_clk), .arst_n(rst_n),      .rst_n(div_rst_n));
  sfs_rst_sync ref_run_reset (.clk(ref_clk), .arst_n(rst_n & en), .rst_n(ref_run_rst_n));
  sfs_rst_sync div_run_reset (.clk(div_clk), .arst_n(rst_n & en), .rst_n(div_run_rst_n));

  // REGISTERS ON PCLK
  logic [20:0] host_fcw;
  logic        host_enable, host_dither, host_word_toggle;
  logic [29:0] status_pclk;
  logic        loss_toggle, hold;

  sfs_regs regs (
    .pclk, .rst_n(pclk_rst_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .fcw(host_fcw), .enable(host_enable), .dither(host_dither), .word_toggle(host_word_toggle),
    .status_lock(status_pclk[29]), .status_cal_fail(status_pclk[28]),
    .status_state(status_pclk[27:25]), .status_band(status_pclk[24:22]),
    .status_icp(status_pclk[21:16]), .status_kvco(status_pclk[15:0]),
    .loss_toggle, .ref_missing(hold));

  // SETTINGS TO REF_CLK
  logic [20:0] fcw;
  logic        enable, dither, word_toggle;

  sfs_handshake #(
    .WIDTH(24), .INIT({1'b0, 1'b1, 1'b0, FCW_RESET})
  ) settings (
    .src_clk(pclk), .src_rst_n(pclk_rst_n),
    .src_data({host_word_toggle, host_dither, host_enable, host_fcw}),
    .dst_clk(ref_clk), .dst_rst_n(ref_rst_n),
    .dst_data({word_toggle, dither, enable, fcw}));

  // ANALOG FLAGS
  logic wide_ref, vt_low_ref, vt_high_ref;

  sfs_sync #(.WIDTH(3)) flags (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .d({wide, vt_low, vt_high}), .q({wide_ref, vt_low_ref, vt_high_ref}));

  // SEQUENCER
  logic        gate, count_done, ref_return, seq_lock, div_cal, div_run, cal_fail;
  logic [11:0] count;
  logic [1:0]  seq_vt_sel;
  logic [2:0]  state;
  logic [15:0] kvco;

  sfs_seq seq (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .fcw, .enable, .word_toggle, .ref_return,
    .wide(wide_ref), .vt_low(vt_low_ref), .vt_high(vt_high_ref),
    .gate, .count_done, .count,
    .en, .band, .icp, .vt_sel(seq_vt_sel), .lock(seq_lock),
    .div_cal, .div_run,
    .state_code(state), .cal_fail, .kvco);

  // STATUS TO PCLK
  sfs_handshake #(
    .WIDTH(30), .INIT({1'b0, 1'b0, 3'd0, 3'd0, 6'd24, 16'd0})
  ) status (
    .src_clk(ref_clk), .src_rst_n(ref_rst_n),
    .src_data({seq_lock, cal_fail, state, band, icp, kvco}),
    .dst_clk(pclk), .dst_rst_n(pclk_rst_n),
    .dst_data(status_pclk));

  // CALIBRATION COUNTER
  sfs_count counter (
    .ref_clk, .ref_rst_n(ref_run_rst_n), .gate, .done(count_done), .count,
    .div_clk, .div_rst_n(div_run_rst_n));

  // REFERENCE WATCHDOG
  sfs_watchdog watchdog (
    .ref_clk, .ref_rst_n, .ref_return,
    .div_clk, .div_rst_n, .loss_toggle, .hold);

  // WORD TO DIV_CLK
  logic [20:0] div_fcw;
  logic        div_dither, mode_cal, mode_run;

  sfs_handshake #(
    .WIDTH(24), .INIT({1'b0, 1'b0, 1'b1, FCW_RESET})
  ) word (
    .src_clk(ref_clk), .src_rst_n(ref_run_rst_n),
    .src_data({div_cal, div_run, dither, fcw}),
    .dst_clk(div_clk), .dst_rst_n(div_run_rst_n),
    .dst_data({mode_cal, mode_run, div_dither, div_fcw}));

  // MODULATOR
  // Held in reset outside TRACK, where its own reset value gives P = 25.
  logic [3:0] mash_p;

  sfs_mash mash (
    .clk(div_clk), .rst_n(div_run_rst_n & mode_run),
    .fcw(div_fcw), .dither_en(div_dither), .p(mash_p));

  assign p = mode_cal ? 4'd0 : mash_p;

  // OUTPUTS
  // The watchdog overrides the sequencer, which is frozen with the reference.
  assign vt_sel = hold ? VT_MID : seq_vt_sel;
  assign lock   = seq_lock & ~hold;

endmodule
