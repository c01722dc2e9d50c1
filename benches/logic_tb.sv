`timescale 1ns/1fs

module logic_tb;

  // TIMING
  localparam real REF_NS      = 8.0;
  localparam real PCLK_NS     = 10.3;       // no multiple of the reference period
  localparam int  LOCK_LIMIT  = 3750;       // reference cycles from enable or restart to 10 ppm, 30 us
  localparam int  DROP_LIMIT  = 64;         // reference cycles for lock to fall
  localparam int  APB_WAIT    = 16;         // pclk cycles for pready
  localparam real SIM_LIMIT_NS = 20.0e6;

  // WORDS
  localparam int FCW_RESET = 1677722;
  localparam int FCW_LOW   = 1635778;
  localparam int FCW_HIGH  = 1719665;

  // REGISTERS
  localparam logic [7:0] FREQ = 8'h00, CTRL = 8'h04, STATUS = 8'h08, KVCO = 8'h0C;
  localparam int OFF = 0, START = 1, BAND = 2, TRIM = 3, TRACK = 4, LOCKED = 5;
  localparam logic [31:0] ENABLE = 32'h1, DITHER = 32'h2;

  // JUDGEMENT
  localparam real LOCK_PPM     = 10.0;
  localparam real BAND_SLACK_GHZ = 0.008;   // two counts of the 256-cycle recount
  localparam int  KVCO_SLACK   = 3;         // counts
  localparam real GAIN_REF     = 200.0 * 45.0 / 25.6;   // uA MHz/V, the plan's 1.0 MHz loop
  localparam real GAIN_TOL     = 0.25;
  localparam int  WATCHDOG_DIV = 20;        // 16 cycles and four for the reference edge's synchroniser

  // DUT AND MODELS
  logic        rst_n, pclk, psel, penable, pwrite;
  logic [7:0]  paddr;
  logic [31:0] pwdata, prdata;
  logic        pready, pslverr;
  logic        ref_clk, div_clk, wide, vt_low, vt_high, en, lock, up, dn;
  logic [2:0]  band;
  logic [5:0]  icp;
  logic [1:0]  vt_sel;
  logic [3:0]  p;
  real         vtune, freq_ghz, ready;

  sfs_ctrl dut (
    .rst_n, .pclk, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ref_clk, .div_clk, .wide, .vt_low, .vt_high, .en, .band, .icp, .vt_sel, .p, .lock
  );

  sfs_bgr_model    u_bgr (.en, .ready);
  sfs_vco_model    u_vco (.en, .band, .vtune, .freq_ghz);
  sfs_div_model    u_div (.freq_ghz, .p, .div_clk);
  sfs_pump_model   u_pump (.ref_clk, .div_clk, .icp, .vt_sel, .bias(ready), .up, .dn, .wide, .vtune);
  sfs_window_model u_window (.vtune, .vt_low, .vt_high);

  // CLOCKS
  bit ref_run = 1'b1;

  initial begin
    ref_clk = 1'b0;
    forever begin
      #(REF_NS / 2.0);
      ref_clk = ref_run ? ~ref_clk : 1'b0;
    end
  end

  initial begin
    pclk = 1'b0;
    forever #(PCLK_NS / 2.0) pclk = ~pclk;
  end

  // MONITORS
  int  lock_rises = 0, lock_falls = 0;
  int  div_since_ref = 0, div_at_drop = 0;
  int  wide_cycles = 0, closed_cycles = 0;
  real lead_sum_ns = 0.0;
  int  lead_count = 0;
  real div_rise_ns = 0.0;

  always @(posedge lock) lock_rises++;
  always @(negedge lock) begin
    lock_falls++;
    div_at_drop = div_since_ref;
  end

  always @(posedge div_clk) begin
    div_since_ref++;
    div_rise_ns = $realtime;
  end

  always @(ref_clk) div_since_ref = 0;

  always @(posedge ref_clk)
    if (vt_sel === 2'd0) begin
      closed_cycles++;
      if (wide === 1'b1) wide_cycles++;
      if (dn === 1'b1) begin
        lead_sum_ns += $realtime - div_rise_ns;
        lead_count++;
      end
    end

  // CHECKS
  int    checks = 0, failures = 0, cal_fail_caught = 0, cases = 0, misses = 0;
  int    case_failures = 0, apb_stalls = 0;
  string case_name = "";
  string missed = "";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("FAIL %s: %s at %0.3f us", case_name, what, $realtime / 1000.0);
    end
  endtask

  task automatic note(input string text);
    $display("# %s: %s", case_name, text);
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real target_ghz(input int fcw);
    return fcw * 0.125 / 65536.0;
  endfunction

  function automatic int word_of(input real ghz);
    return $rtoi(ghz * 65536.0 / 0.125 + 0.5);
  endfunction

  // APB3 MASTER
  task automatic apb(input bit write, input logic [7:0] addr, input logic [31:0] data,
                     output logic [31:0] rdata, output logic err);
    int waited;
    @(posedge pclk);
    psel    <= 1'b1;
    penable <= 1'b0;
    pwrite  <= write;
    paddr   <= addr;
    pwdata  <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    waited = 0;
    while (pready !== 1'b1 && waited < APB_WAIT) begin
      @(posedge pclk);
      waited++;
    end
    if (pready !== 1'b1) apb_stalls++;
    rdata = prdata;
    err   = pslverr;
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  task automatic write_reg(input logic [7:0] addr, input logic [31:0] data, output logic err);
    logic [31:0] unused;
    apb(1'b1, addr, data, unused, err);
  endtask

  task automatic read_reg(input logic [7:0] addr, output logic [31:0] data, output logic err);
    apb(1'b0, addr, 32'h0, data, err);
  endtask

  function automatic int state_of(input logic [31:0] status);
    return status[6:4];
  endfunction

  // Reads STATUS until the state matches or the limit passes.
  task automatic wait_state(input int state, input int limit, output bit seen);
    logic [31:0] status;
    logic        err;
    real         stop_ns;
    stop_ns = $realtime + limit * REF_NS;
    seen = 1'b0;
    while (!seen && $realtime < stop_ns) begin
      read_reg(STATUS, status, err);
      seen = state_of(status) == state;
    end
  endtask

  task automatic wait_drop(input int limit, output bit dropped);
    int waited;
    waited = 0;
    while (lock === 1'b1 && waited < limit) begin
      #(REF_NS);
      waited++;
    end
    dropped = lock !== 1'b1;
  endtask

  // Waits for div_clk rising edges, or for lock to fall when asked. The wait is bounded
  // in reference periods as well, because div_clk stops with en.
  int div_edges = 0;
  always @(posedge div_clk) div_edges++;

  task automatic wait_div(input int count, input bit until_unlocked);
    int  start;
    real stop_ns;
    start   = div_edges;
    stop_ns = $realtime + count * REF_NS;
    while (div_edges - start < count && !(until_unlocked && lock !== 1'b1) && $realtime < stop_ns) #(0.25);
  endtask

  // CASE FRAME
  task automatic begin_case(input string name);
    case_name       = name;
    case_failures   = 0;
    apb_stalls      = 0;
    u_div.p_late    = 0;
    u_div.p_unknown = 0;
  endtask

  task automatic end_case();
    check(apb_stalls == 0, "every APB transfer answered");
    check(u_div.p_late == 0, "p changes only within 2 ns of div_clk rising");
    check(u_div.p_unknown == 0, "p known whenever the divider samples it");
    cases++;
    if (case_failures == 0) begin
      $display("case %s pass", case_name);
    end else begin
      $display("case %s miss", case_name);
      misses++;
      missed = {missed, " ", case_name};
    end
  endtask

  // Everything from cold: reset held, models stopped and emptied, reference running.
  task automatic power_up();
    rst_n   = 1'b0;
    ref_run = 1'b1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = 8'h0;
    pwdata  = 32'h0;
    u_vco.shift_ghz  = 0.0;
    u_vco.gain_scale = 1.0;
    u_pump.restart();
    repeat (8) #(REF_NS);
    u_div.restart();
    #(REF_NS * 0.37);
    rst_n = 1'b1;
    repeat (8) #(REF_NS);
    lock_rises = 0;
    lock_falls = 0;
  endtask

  task automatic enable(input bit dither_on);
    logic err;
    write_reg(CTRL, ENABLE | (dither_on ? DITHER : 32'h0), err);
    check(err === 1'b0, "CTRL write accepted");
  endtask

  task automatic set_word(input int fcw);
    logic [31:0] data;
    logic        err;
    write_reg(FREQ, fcw, err);
    check(err === 1'b0, $sformatf("FREQ write of %0d accepted", fcw));
    read_reg(FREQ, data, err);
    check(data[20:0] == fcw, $sformatf("FREQ reads back %0d (read %0d)", fcw, data[20:0]));
  endtask

  // LOCK JUDGEMENT
  function automatic int nearest_band(input real ghz);
    int  best;
    best = 0;
    for (int code = 1; code < 8; code++)
      if (magnitude(u_vco.frequency(code, u_pump.VT_MID) - ghz)
          < magnitude(u_vco.frequency(best, u_pump.VT_MID) - ghz))
        best = code;
    return best;
  endfunction

  // The word halfway between the vt_mid frequencies of the two bands around a target.
  function automatic int between_bands(input real ghz);
    int code;
    code = 0;
    while (code < 6 && u_vco.curve(code + 1, u_pump.VT_MID) >= ghz) code++;
    return word_of(0.5 * (u_vco.curve(code, u_pump.VT_MID) + u_vco.curve(code + 1, u_pump.VT_MID)));
  endfunction

  task automatic measure_ppm(input int fcw, output real ppm);
    real start;
    start = u_div.cycles_now();
    #(1000.0);
    ppm = ((u_div.cycles_now() - start) / 1000.0 / target_ghz(fcw) - 1.0) * 1.0e6;
  endtask

  task automatic judge_lock(input int fcw, input real from_ns);
    int          falls;
    int          best;
    bit          settled;
    real         stop_ns;
    real         lock_ns;
    real         settle_ns;
    int          expected;
    real         ppm;
    real         span_ghz;
    real         gain;
    logic [31:0] status;
    logic [31:0] kvco;
    logic        err;

    // Lock, then 1 us averages from the lock on until one is within 10 ppm, all within the limit
    stop_ns = from_ns + LOCK_LIMIT * REF_NS;
    while (lock !== 1'b1 && $realtime < stop_ns) #(REF_NS);
    check(lock === 1'b1, $sformatf("lock within %0d reference cycles", LOCK_LIMIT));
    if (lock !== 1'b1) return;
    lock_ns = $realtime;
    falls   = lock_falls;
    settled = 1'b0;
    while (!settled && $realtime + 1000.0 <= stop_ns) begin
      measure_ppm(fcw, ppm);
      settled = magnitude(ppm) <= LOCK_PPM;
    end
    settle_ns = $realtime;
    check(settled, $sformatf("output within 10 ppm over 1 us within %0d reference cycles (%0.3f ppm)",
                             LOCK_LIMIT, ppm));
    check(lock_falls == falls && lock === 1'b1, "lock held from its assertion through the averages");
    measure_ppm(fcw, ppm);
    check(magnitude(ppm) <= LOCK_PPM, $sformatf("output stays within 10 ppm (%0.3f ppm)", ppm));
    check(vt_sel === 2'd0 && en === 1'b1, "loop closed and enabled while locked");

    // Status fields
    read_reg(STATUS, status, err);
    check(status[0] === 1'b1 && state_of(status) == LOCKED, "STATUS reads lock in LOCKED");
    check(status[1] === 1'b0, "no cal_fail");
    check(status[10:8] === band && status[21:16] === icp, "STATUS band and icp match the outputs");

    // Band kept against the model's own table
    best = nearest_band(target_ghz(fcw));
    check(magnitude(u_vco.frequency(band, u_pump.VT_MID) - target_ghz(fcw))
          <= magnitude(u_vco.frequency(best, u_pump.VT_MID) - target_ghz(fcw)) + BAND_SLACK_GHZ,
          $sformatf("band %0d is the nearest at vt_mid (model says %0d)", band, best));

    // Trim count and pump current
    span_ghz = u_vco.frequency(band, u_pump.VT_HI) - u_vco.frequency(band, u_pump.VT_LO);
    expected = $rtoi(span_ghz * 512.0 + 0.5);
    read_reg(KVCO, kvco, err);
    check(kvco[15:0] >= expected - KVCO_SLACK && kvco[15:0] <= expected + KVCO_SLACK,
          $sformatf("KVCO %0d against %0d from the model", kvco[15:0], expected));
    gain = u_pump.IU_UA * (16 + icp) * span_ghz * 1000.0 / (u_pump.VT_HI - u_pump.VT_LO)
         / (fcw / 65536.0);
    check(magnitude(gain / GAIN_REF - 1.0) <= GAIN_TOL,
          $sformatf("icp %0d holds Icp Kvco / N within 25%% (%0.1f against %0.1f)", icp, gain, GAIN_REF));

    note($sformatf("lock %0.2f us and 10 ppm %0.2f us after the start, then %0.3f ppm, band %0d, icp %0d, KVCO %0d, vtune %0.3f V",
                   (lock_ns - from_ns) / 1000.0, (settle_ns - from_ns) / 1000.0, ppm, band, icp, kvco[15:0], vtune));
  endtask

  // CASES
  task automatic case_registers();
    logic [31:0] data;
    logic        err;
    begin_case("registers");
    power_up();
    read_reg(FREQ, data, err);
    check(data[20:0] == FCW_RESET && err === 1'b0, "FREQ reset value");
    read_reg(CTRL, data, err);
    check(data[1:0] == 2'b10, "CTRL reset value, dither on and disabled");
    read_reg(STATUS, data, err);
    check(state_of(data) == OFF && data[3:0] == 4'b0000, "STATUS in OFF with no flags");
    check(data[21:16] == 6'd24, "STATUS icp reset value");
    check(en === 1'b0 && lock === 1'b0 && icp === 6'd24, "outputs off after reset");
    read_reg(8'h10, data, err);
    check(err === 1'b1 && data == 32'h0, "unmapped read answers PSLVERR and 0");
    write_reg(8'hFC, 32'hFFFF_FFFF, err);
    check(err === 1'b1, "unmapped write answers PSLVERR");
    write_reg(FREQ, FCW_HIGH + 1, err);
    check(err === 1'b1, "FREQ above the range refused while off");
    read_reg(FREQ, data, err);
    check(data[20:0] == FCW_RESET, "running word kept");
    read_reg(STATUS, data, err);
    check(data[3] === 1'b1, "word_error set");
    write_reg(STATUS, 32'h8, err);
    read_reg(STATUS, data, err);
    check(data[3] === 1'b0, "word_error cleared by writing 1");
    end_case();
  endtask

  task automatic case_lock(input string name, input int fcw, input bit dither_on);
    real from_ns;
    begin_case(name);
    power_up();
    if (fcw != FCW_RESET) set_word(fcw);
    from_ns = $realtime;
    enable(dither_on);
    judge_lock(fcw, from_ns);
    end_case();
  endtask

  // A refused word while locked: the running word and lock stay.
  task automatic case_refused(input string name, input int running, input int refused);
    logic [31:0] data;
    logic        err;
    int          falls;
    real         ppm;
    begin_case(name);
    check(lock === 1'b1, "locked on entry");
    falls = lock_falls;
    write_reg(FREQ, refused, err);
    check(err === 1'b1, $sformatf("FREQ write of %0d answers PSLVERR", refused));
    read_reg(FREQ, data, err);
    check(data[20:0] == running, "running word kept");
    read_reg(STATUS, data, err);
    check(data[3] === 1'b1, "word_error set");
    repeat (256) #(REF_NS);
    measure_ppm(running, ppm);
    check(lock_falls == falls && lock === 1'b1, "lock held after the refused write");
    check(magnitude(ppm) <= LOCK_PPM, $sformatf("output still on the running word (%0.3f ppm)", ppm));
    write_reg(STATUS, 32'h8, err);
    read_reg(STATUS, data, err);
    check(data[3] === 1'b0 && data[0] === 1'b1, "word_error cleared, lock bit kept");
    end_case();
  endtask

  // A target just above the next lower band's vt_mid frequency. A plain binary search keeps
  // the higher band and locks far down its curve; the nearer neighbour locks near vt_mid.
  task automatic case_window(input int kept);
    real  low_ghz, high_ghz, ghz;
    int   fcw;
    real  from_ns;
    low_ghz  = u_vco.frequency(kept + 1, u_pump.VT_MID);
    high_ghz = u_vco.frequency(kept, u_pump.VT_MID);
    ghz      = low_ghz + 0.35 * (high_ghz - low_ghz);
    fcw      = word_of(ghz);
    if (fcw < FCW_LOW || fcw > FCW_HIGH) begin
      $display("# window_b%0d: target %0.4f GHz lies outside the accepted words, no case", kept, ghz);
      return;
    end
    begin_case($sformatf("window_b%0d", kept));
    note($sformatf("word %0d (%0.4f GHz), band %0d at vt_mid %0.4f GHz, band %0d at %0.4f GHz",
                   fcw, ghz, kept, high_ghz, kept + 1, low_ghz));
    power_up();
    set_word(fcw);
    from_ns = $realtime;
    enable(1'b1);
    judge_lock(fcw, from_ns);
    check(band === kept + 1, $sformatf("neighbour band %0d kept (band %0d)", kept + 1, band));
    end_case();
  endtask

  task automatic case_rail(input string name, input real volts);
    bit  dropped, seen;
    int  waited;
    real from_ns;
    begin_case(name);
    power_up();
    from_ns = $realtime;
    enable(1'b1);
    judge_lock(FCW_RESET, from_ns);
    u_pump.rail_v  = volts;
    u_pump.rail_on = 1'b1;
    wait_drop(DROP_LIMIT, dropped);
    check(dropped, $sformatf("lock drops with vtune at %0.2f V", volts));
    waited = 0;
    while (vt_sel === 2'd0 && waited < DROP_LIMIT) begin
      #(REF_NS);
      waited++;
    end
    check(vt_sel !== 2'd0, "preset forced");
    from_ns = $realtime;
    u_pump.rail_on = 1'b0;
    wait_state(BAND, DROP_LIMIT, seen);
    check(seen, "calibration restarts from BAND");
    judge_lock(FCW_RESET, from_ns);
    end_case();
  endtask

  task automatic case_jump(input string name, input int first, input int second);
    bit  dropped;
    real from_ns;
    begin_case(name);
    power_up();
    set_word(first);
    from_ns = $realtime;
    enable(1'b1);
    judge_lock(first, from_ns);
    from_ns = $realtime;
    set_word(second);
    wait_drop(DROP_LIMIT, dropped);
    check(dropped, "lock drops on the new word");
    judge_lock(second, from_ns);
    end_case();
  endtask

  task automatic case_ref_stop_locked();
    logic [31:0] data;
    logic        err;
    int          rises;
    int          falls;
    real         from_ns;
    begin_case("ref_stop_locked");
    power_up();
    from_ns = $realtime;
    enable(1'b1);
    judge_lock(FCW_RESET, from_ns);
    falls = lock_falls;
    @(negedge ref_clk);
    ref_run = 1'b0;
    wait_div(DROP_LIMIT, 1'b1);
    check(lock_falls > falls && div_at_drop <= WATCHDOG_DIV,
          $sformatf("lock clears within 16 div_clk cycles (%0d)", div_at_drop));
    rises = lock_rises;
    wait_div(WATCHDOG_DIV, 1'b0);
    check(vt_sel === 2'd1, "vt_sel forced to vt_mid");
    read_reg(STATUS, data, err);
    check(data[2] === 1'b1 && data[0] === 1'b0, "STATUS reads ref_lost without lock");
    repeat (1250) #(REF_NS);
    check(magnitude(vtune - u_pump.VT_MID) < 0.02, $sformatf("vtune held at vt_mid (%0.3f V)", vtune));
    check(lock_rises == rises, "no lock while the reference is stopped");
    from_ns = $realtime;
    ref_run = 1'b1;
    judge_lock(FCW_RESET, from_ns);
    read_reg(STATUS, data, err);
    check(data[2] === 1'b1, "ref_lost sticky after relock");
    write_reg(STATUS, 32'h4, err);
    read_reg(STATUS, data, err);
    check(data[2] === 1'b0, "ref_lost cleared by writing 1");
    end_case();
  endtask

  // The reference stops in the middle of a count, and every count must start again.
  task automatic case_ref_stop_cal(input string name, input int state);
    logic [31:0] data;
    logic        err;
    bit          seen;
    real         from_ns;
    begin_case(name);
    power_up();
    from_ns = $realtime;
    enable(1'b1);
    wait_state(state, 2000, seen);
    check(seen, $sformatf("state %0d reached", state));
    repeat (40) #(REF_NS);
    @(negedge ref_clk);
    ref_run = 1'b0;
    repeat (250) #(REF_NS);
    check(lock === 1'b0 && vt_sel === 2'd1, "no lock and vt_mid forced while stopped");
    read_reg(STATUS, data, err);
    check(data[2] === 1'b1 && data[1] === 1'b0, "ref_lost set, no cal_fail");
    from_ns = $realtime;
    ref_run = 1'b1;
    wait_state(BAND, DROP_LIMIT, seen);
    check(seen, "calibration restarts from BAND");
    judge_lock(FCW_RESET, from_ns);
    end_case();
  endtask

  task automatic case_cal_fail(input string name, input real shift_ghz, input real scale, input int fcw,
                               input bit recover);
    logic [31:0] data;
    logic        err;
    bit          flagged;
    real         stop_ns;
    real         from_ns;
    begin_case(name);
    power_up();
    u_vco.shift_ghz  = shift_ghz;
    u_vco.gain_scale = scale;
    if (fcw != FCW_RESET) set_word(fcw);
    enable(1'b1);
    flagged = 1'b0;
    stop_ns = $realtime + LOCK_LIMIT * REF_NS;
    while (!flagged && $realtime < stop_ns) begin
      repeat (8) #(REF_NS);
      read_reg(STATUS, data, err);
      flagged = data[1] === 1'b1;
    end
    check(flagged, "cal_fail raised");
    repeat (1000) #(REF_NS);
    read_reg(STATUS, data, err);
    check(data[1] === 1'b1 && state_of(data) != LOCKED && data[0] === 1'b0, "cal_fail held, not LOCKED");
    check(lock_rises == 0, "lock never asserted");
    if (flagged && lock_rises == 0) cal_fail_caught++;
    if (recover) begin
      u_vco.shift_ghz  = 0.0;
      u_vco.gain_scale = 1.0;
      from_ns = $realtime;
      set_word(fcw);
      judge_lock(fcw, from_ns);
    end
    end_case();
  endtask

  // A pump leak holds div_clk off the reference, so wide fires in a share of the cycles once
  // the loop has settled. A lock claimed while the offset builds up must be gone by then.
  task automatic case_offset(input string name, input real leak_ua, input real least, input real most);
    real lead_ns;
    real share;
    bit  seen;
    bit  quiet;
    int  rises;
    begin_case(name);
    power_up();
    u_pump.leak_ua = leak_ua;
    enable(1'b1);
    wait_state(TRACK, LOCK_LIMIT, seen);
    check(seen, "TRACK reached");
    repeat (1000) #(REF_NS);
    rises         = lock_rises;
    quiet         = lock === 1'b0;
    lead_sum_ns   = 0.0;
    lead_count    = 0;
    wide_cycles   = 0;
    closed_cycles = 0;
    repeat (3000) #(REF_NS);
    lead_ns = lead_count > 0 ? lead_sum_ns / lead_count : 0.0;
    share   = closed_cycles > 0 ? 1.0 * wide_cycles / closed_cycles : 0.0;
    note($sformatf("leak %0.1f uA, div_clk leads in %0d cycles by %0.2f ns on average, wide in %0d of %0d cycles, %0d lock claims before",
                   leak_ua, lead_count, lead_ns, wide_cycles, closed_cycles, rises));
    check(share >= least && share <= most,
          $sformatf("wide in %0.0f to %0.0f%% of the cycles (%0.1f%%)", 100 * least, 100 * most, 100 * share));
    check(quiet && lock_rises == rises && lock === 1'b0, "no lock while wide fires");
    end_case();
  endtask

  task automatic case_enable_off();
    logic [31:0] data;
    logic        err;
    real         from_ns;
    begin_case("enable_off");
    power_up();
    from_ns = $realtime;
    enable(1'b1);
    judge_lock(FCW_RESET, from_ns);
    write_reg(CTRL, DITHER, err);
    repeat (16) #(REF_NS);
    check(en === 1'b0 && lock === 1'b0, "en and lock low after disable");
    read_reg(STATUS, data, err);
    check(state_of(data) == OFF, "STATUS in OFF");
    repeat (100) #(REF_NS);
    from_ns = $realtime;
    enable(1'b1);
    judge_lock(FCW_RESET, from_ns);
    end_case();
  endtask

  // Fixed-seed words written one after another while locked.
  int unsigned seed = 32'h5EED_0001;

  function automatic int unsigned next_random();
    seed = seed ^ (seed << 13);
    seed = seed ^ (seed >> 17);
    seed = seed ^ (seed << 5);
    return seed;
  endfunction

  task automatic case_random(input int count);
    int  fcw;
    bit  dropped;
    real from_ns;
    for (int index = 0; index < count; index++) begin
      fcw = FCW_LOW + next_random() % (FCW_HIGH - FCW_LOW + 1);
      begin_case($sformatf("random_%0d", index));
      note($sformatf("word %0d (%0.6f GHz), dither %0d", fcw, target_ghz(fcw), index % 4 != 3));
      if (index == 0) begin
        power_up();
        set_word(fcw);
        from_ns = $realtime;
        enable(1'b1);
      end else begin
        check(lock === 1'b1, "locked on entry");
        enable(index % 4 != 3);
        from_ns = $realtime;
        set_word(fcw);
        wait_drop(DROP_LIMIT, dropped);
        check(dropped, "lock drops on the new word");
      end
      judge_lock(fcw, from_ns);
      end_case();
    end
  endtask

  // SEQUENCE
  initial begin
    rst_n = 1'b0;
    u_div.restart();

    case_registers();
    case_lock("default_word", FCW_RESET, 1'b1);
    case_lock("low_end", FCW_LOW, 1'b1);
    case_refused("below_low", FCW_LOW, FCW_LOW - 1);
    case_lock("high_end", FCW_HIGH, 1'b1);
    case_refused("above_high", FCW_HIGH, FCW_HIGH + 1);
    case_lock("dither_off", 1666667, 1'b0);
    for (int kept = 0; kept < 7; kept++) case_window(kept);
    case_rail("rail_high", u_pump.V_MAX);
    case_rail("rail_low", u_pump.V_MIN);
    case_jump("jump_up", FCW_LOW, FCW_HIGH);
    case_jump("jump_down", FCW_HIGH, FCW_LOW);
    case_ref_stop_locked();
    case_ref_stop_cal("ref_stop_band", BAND);
    case_ref_stop_cal("ref_stop_trim", TRIM);
    case_cal_fail("cal_fail_low", -0.4, 1.0, FCW_RESET, 1'b1);
    case_cal_fail("cal_fail_high", 0.4, 1.0, FCW_RESET, 1'b0);
    case_cal_fail("cal_fail_flat", 0.0, 0.25, between_bands(target_ghz(FCW_RESET)), 1'b0);
    case_cal_fail("cal_fail_steep", 0.0, 4.0, FCW_RESET, 1'b0);
    case_offset("div_leads", 80.0, 0.9, 1.0);
    case_offset("div_leads_partly", 30.0, 0.1, 0.9);
    case_offset("div_lags", -80.0, 0.9, 1.0);
    case_enable_off();
    case_random(8);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("cal_fail_caught = %0d", cal_fail_caught);
    $display("cases = %0d", cases);
    $display("misses = %0d", misses);
    $display("missed:%s", missed);
    $display("logic_tb finished");
    $finish;
  end

  initial begin
    #(SIM_LIMIT_NS);
    $display("logic_tb: simulation limit of %0.0f us reached in case %s", SIM_LIMIT_NS / 1000.0, case_name);
    $finish;
  end

endmodule
