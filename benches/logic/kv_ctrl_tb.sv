`timescale 1ns / 1ps

module kv_ctrl_tb;

  // bench constants
  localparam real TPER_NS    = 40.0;   // 25 MHz
  localparam real STEP_UA    = 0.25;
  localparam real HALF_UA    = 0.125;
  localparam real EDGE_UA    = 0.01;   // offsets this far either side of a code's edge
  localparam real I_ERASED   = 10.0;
  localparam real I_PROG     = 1.0;
  localparam real MARGIN_UA  = 10 * STEP_UA;  // 20 units of STEP_UA/2, all on one side
  localparam int  MAX_CYCLES = 4000;
  localparam int  MAX_LINES  = 100;

  // ports
  logic        CLK = 1'b0;
  logic        RST_N;
  logic        RD = 1'b0;
  logic [4:0]  A = 5'd0;
  logic        TRIM_LD = 1'b0;
  logic [4:0]  TRIM_IN = 5'd0;
  logic [1:0]  MODE = 2'b00;
  logic        DOUT;
  logic [31:0] SEL;
  logic        SELCAL, SELREF_N, WLREN_N, WLCEN, WLEN, STB, HALF_N, MARGIN_A_N, MARGIN_B, READY, TRIM_SAT;
  logic [4:0]  TRIM_S;
  logic [31:0] BL_ON_DL, BL_ON_DLH;
  real         icell_ua = I_PROG;
  real         ical_ua  = 5.0;
  real         iref_ua  = 5.0;
  real         ios_ua   = 0.0;
  real         di_ua, dv_v, t_acc_ns;

  kv_ctrl u_ctrl (
      .CLK(CLK), .RST_N(RST_N), .RD(RD), .A(A), .TRIM_LD(TRIM_LD), .TRIM_IN(TRIM_IN), .MODE(MODE),
      .DOUT(DOUT), .SEL(SEL), .SELCAL(SELCAL), .SELREF_N(SELREF_N), .WLREN_N(WLREN_N),
      .WLCEN(WLCEN), .WLEN(WLEN), .STB(STB), .HALF_N(HALF_N), .MARGIN_A_N(MARGIN_A_N),
      .MARGIN_B(MARGIN_B), .TRIM_S(TRIM_S), .READY(READY), .TRIM_SAT(TRIM_SAT)
  );

  kavrel_model #(.STEP_UA(STEP_UA), .HALF_UA(HALF_UA)) u_ch (
      .STB(STB), .WLEN(WLEN), .WLCEN(WLCEN), .SEL(SEL), .SELCAL(SELCAL),
      .SELREF_N(SELREF_N), .WLREN_N(WLREN_N), .HALF_N(HALF_N), .MARGIN_A_N(MARGIN_A_N),
      .MARGIN_B(MARGIN_B), .TRIM_S(TRIM_S), .icell_ua(icell_ua), .ical_ua(ical_ua), .iref_ua(iref_ua),
      .ios_ua(ios_ua),
      .DOUT(DOUT), .BL_ON_DL(BL_ON_DL), .BL_ON_DLH(BL_ON_DLH),
      .di_ua(di_ua), .dv_v(dv_v), .t_acc_ns(t_acc_ns)
  );

  always #(TPER_NS / 2.0) CLK = ~CLK;

  // failures
  int failures = 0;
  int ncyc = 0;
  int n_cal = 0, n_read = 0, n_sample = 0, n_level = 0;

  task automatic miss(input string what);
    failures++;
    if (failures <= MAX_LINES)
      $display("miss: %s (%0.1f ns, cycle %0d)", what, $realtime, ncyc);
  endtask

  // watchdog
  always @(posedge CLK) begin
    ncyc++;
    if (ncyc > MAX_CYCLES) $fatal(1, "watchdog: %0d cycles", MAX_CYCLES);
  end

  // scoreboard: what each cycle is, from the header's modes alone
  typedef enum int {K_NONE, K_CAL, K_RUN} kind_t;
  typedef enum int {S_RESET, S_CAL, S_RUN} mode_t;
  typedef enum int {L_READ, L_PROGRAM_VERIFY, L_ERASE_VERIFY} level_t;
  kind_t      kind = K_NONE;
  mode_t      sb_mode = S_RESET;
  level_t     sb_level = L_READ;     // set at the falling edge for the coming rising edge
  level_t     read_level = L_READ;   // the level of the cycle under way
  int         sb_cyc = 0;
  logic [4:0] col = 5'd0;
  logic       sb_ready = 1'b0;
  logic       sb_half = 1'b1;
  logic [4:0] sb_trim = 5'd0;   // expected TRIM_S
  logic       sb_trim_known = 1'b1;
  logic       sb_sat = 1'b0;

  always @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      sb_mode  = S_RESET;
      sb_cyc   = 0;
      sb_ready = 1'b0;
      kind     = K_NONE;
      read_level = L_READ;
    end else if (sb_mode == S_RUN || TRIM_LD || (sb_mode == S_CAL && sb_cyc == 7)) begin
      sb_mode  = S_RUN;
      sb_ready = 1'b1;
      if (RD) kind = K_RUN;
      else kind = K_NONE;
      col = A;
      read_level = sb_level;
    end else begin
      sb_mode = S_CAL;
      sb_cyc++;
      if (sb_cyc <= 6) kind = K_CAL;
      else kind = K_NONE;
      sb_trim_known = 1'b0;
      read_level = sb_level;
    end
  end

  // MODE counts from the falling edge before a run-mode cycle: the one in
  // calibration cycle 7, or the one before TRIM_LD ends calibration
  function automatic level_t mode_level(input logic [1:0] m);
    case (m)
      2'b01:   return L_PROGRAM_VERIFY;
      2'b10:   return L_ERASE_VERIFY;
      default: return L_READ;
    endcase
  endfunction

  always @(negedge CLK or negedge RST_N) begin
    if (!RST_N) sb_level = L_READ;
    else if (sb_mode == S_RUN || TRIM_LD || (sb_mode == S_CAL && sb_cyc == 7)) sb_level = mode_level(MODE);
    else sb_level = L_READ;
  end

  function automatic real trip_ua(input level_t level);
    case (level)
      L_PROGRAM_VERIFY: return iref_ua - MARGIN_UA;
      L_ERASE_VERIFY:   return iref_ua + MARGIN_UA;
      default:          return iref_ua;
    endcase
  endfunction

  always @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      sb_half = 1'b1;
      sb_trim = 5'd0;
      sb_trim_known = 1'b1;
      sb_sat  = 1'b0;
    end else if (TRIM_LD) begin
      sb_half = 1'b0;
      sb_trim = TRIM_IN ^ 5'b10000;
      sb_trim_known = 1'b1;
      sb_sat  = 1'b0;
    end else if (sb_mode == S_CAL && sb_cyc == 6) begin
      sb_half = 1'b0;
      sb_sat  = pinned(ios_ua);
    end
  end

  // sampled checks, every ns between edges, at most one miss a check a cycle
  localparam int NCHK = 15;
  int  last_miss[NCHK];
  bit  chk_on = 1'b0;
  initial foreach (last_miss[i]) last_miss[i] = -1;

  task automatic expect_bit(input int id, input logic got, input logic want, input string name);
    if (got !== want && last_miss[id] != ncyc) begin
      last_miss[id] = ncyc;
      miss($sformatf("%s %b, expected %b (%s cycle, CLK %b)", name, got, want, kind.name(), CLK));
    end
  endtask

  task automatic check_outputs();
    logic [31:0] want_sel;
    logic        run_hi, cal_hi;
    run_hi   = CLK && kind == K_RUN;
    cal_hi   = CLK && kind == K_CAL;
    want_sel = run_hi ? (32'd1 << col) : 32'd0;
    if (SEL !== want_sel && last_miss[0] != ncyc) begin
      last_miss[0] = ncyc;
      miss($sformatf("SEL %h, expected %h (%s cycle, CLK %b)", SEL, want_sel, kind.name(), CLK));
    end
    if ((BL_ON_DL !== want_sel || BL_ON_DLH !== ~want_sel) && last_miss[1] != ncyc) begin
      last_miss[1] = ncyc;
      miss($sformatf("lines on DL %h and on DLH %h, expected %h on DL and the rest on DLH",
                     BL_ON_DL, BL_ON_DLH, want_sel));
    end
    expect_bit(2, SELCAL, cal_hi, "SELCAL");
    expect_bit(3, WLCEN, cal_hi, "WLCEN");
    expect_bit(4, WLEN, run_hi, "WLEN");
    expect_bit(5, STB, run_hi | cal_hi, "STB");
    expect_bit(6, SELREF_N, 1'b0, "SELREF_N");
    expect_bit(7, WLREN_N, 1'b0, "WLREN_N");
    expect_bit(8, HALF_N, ~sb_half, "HALF_N");
    expect_bit(9, READY, sb_ready, "READY");
    if (sb_trim_known && TRIM_S !== sb_trim && last_miss[10] != ncyc) begin
      last_miss[10] = ncyc;
      miss($sformatf("TRIM_S %b, expected %b", TRIM_S, sb_trim));
    end
    expect_bit(11, TRIM_SAT, sb_sat, "TRIM_SAT");
    expect_bit(12, MARGIN_A_N, sb_level == L_ERASE_VERIFY, "MARGIN_A_N");
    expect_bit(13, MARGIN_B, sb_level == L_PROGRAM_VERIFY, "MARGIN_B");
  endtask

  initial begin
    #0.5;
    forever begin
      if (chk_on) begin
        check_outputs();
        n_sample++;
      end
      #1;
    end
  end

  // at most one line on DL at any instant, glitches included
  logic [32:0] on_dl;
  always @(BL_ON_DL or SELCAL) begin
    on_dl = {BL_ON_DL, SELCAL};
    if (chk_on && $countones(on_dl) > 1)
      miss($sformatf("%0d lines on DL (array %h, calibration %b)", $countones(on_dl), BL_ON_DL, SELCAL));
  end

  // the code nearest to nulling the calibration column's offset in run mode
  function automatic int nearest_code(input real ios);
    real target, best_err, err;
    int  best;
    target   = ios + iref_ua - ical_ua;
    best     = -16;
    best_err = 1.0e9;
    for (int c = -16; c <= 15; c++) begin
      err = STEP_UA * (c + 0.5) - target;
      if (err < 0.0) err = -err;
      if (err < best_err) begin
        best     = c;
        best_err = err;
      end
    end
    return best;
  endfunction

  // within 0.001 uA of a code's edge, where a trial sees dI = 0 and DOUT holds
  function automatic bit on_edge(input real ios);
    real x;
    x = (ios + iref_ua - ical_ua) / STEP_UA;
    x = x - $floor(x + 0.5);
    return (x < 0.0 ? -x : x) * STEP_UA < 0.001;
  endfunction

  // the last trial, at code 31 or 1 with the half unit, still points outward
  function automatic bit pinned(input real ios);
    real target;
    target = ios + iref_ua - ical_ua;
    return target > 15.0 * STEP_UA || target < -15.0 * STEP_UA;
  endfunction

  // stimulus steps: each starts and ends 5 ns into a CLK-low half
  task automatic next_low();
    @(negedge CLK);
    #5;
  endtask

  task automatic reset_values(input string when);
    if (SEL !== 32'd0 || SELCAL !== 1'b0 || SELREF_N !== 1'b0 || WLREN_N !== 1'b0 ||
        WLCEN !== 1'b0 || WLEN !== 1'b0 || STB !== 1'b0 || HALF_N !== 1'b0 || MARGIN_A_N !== 1'b0 ||
        MARGIN_B !== 1'b0 || TRIM_S !== 5'd0 || READY !== 1'b0 || TRIM_SAT !== 1'b0)
      miss($sformatf("outputs not at reset values %s: SEL %h SELCAL %b SELREF_N %b WLREN_N %b WLCEN %b WLEN %b STB %b HALF_N %b MARGIN_A_N %b MARGIN_B %b TRIM_S %b READY %b TRIM_SAT %b",
                     when, SEL, SELCAL, SELREF_N, WLREN_N, WLCEN, WLEN, STB, HALF_N, MARGIN_A_N, MARGIN_B,
                     TRIM_S, READY, TRIM_SAT));
  endtask

  // MODE moved 5 ns after every edge while stirred, to values from a 16-bit LFSR
  bit          stir = 1'b0;
  logic [15:0] stir_lfsr = 16'hace1;

  task automatic stir_mode();
    stir_lfsr = {stir_lfsr[14:0], stir_lfsr[15] ^ stir_lfsr[13] ^ stir_lfsr[12] ^ stir_lfsr[10]};
    MODE      = stir_lfsr[1:0];
  endtask

  always @(CLK) begin
    #5;
    if (stir) stir_mode();
  end

  // a calibration from a reset, MODE stirred throughout; READY's cycle, the
  // final code and TRIM_SAT checked
  logic sat_at_ready;

  task automatic calibrate(input real ios);
    int          want, got;
    logic [47:0] outputs;  // a variable: Icarus misjudges system functions of a wide concatenation
    ios_ua  = ios;
    RD      = 1'b0;
    TRIM_LD = 1'b0;
    RST_N   = 1'b0;
    next_low();
    RST_N = 1'b1;
    stir  = 1'b1;
    for (int k = 1; k <= 7; k++) begin
      @(posedge CLK);
      #1;
      if (READY !== 1'b0) miss($sformatf("READY %b early in cycle %0d (offset %0.3f uA)", READY, k, ios));
    end
    #37;
    if (READY !== 1'b0) miss($sformatf("READY %b before the end of cycle 7 (offset %0.3f uA)", READY, ios));
    @(posedge CLK);
    #1;
    if (READY !== 1'b1) miss($sformatf("READY %b after the end of cycle 7 (offset %0.3f uA)", READY, ios));
    stir = 1'b0;
    MODE = 2'b00;
    sat_at_ready = TRIM_SAT;
    if (TRIM_SAT !== pinned(ios))
      miss($sformatf("TRIM_SAT %b when READY rose, expected %b (calibration cell %0.2f uA, offset %0.3f uA)",
                     TRIM_SAT, pinned(ios), ical_ua, ios));
    outputs = {SEL, SELCAL, SELREF_N, WLREN_N, WLCEN, WLEN, STB, HALF_N, MARGIN_A_N, MARGIN_B, TRIM_S, READY, TRIM_SAT};
    if ($isunknown(outputs))
      miss($sformatf("an output unknown when READY rose: SEL %h SELCAL %b WLCEN %b WLEN %b STB %b HALF_N %b MARGIN_A_N %b MARGIN_B %b TRIM_S %b TRIM_SAT %b",
                     SEL, SELCAL, WLCEN, WLEN, STB, HALF_N, MARGIN_A_N, MARGIN_B, TRIM_S, TRIM_SAT));
    want = nearest_code(ios);
    if (on_edge(ios)) miss($sformatf("offset %0.4f uA sits on a code's edge: no expected code", ios));
    got  = $signed(TRIM_S);
    if (got != want) miss($sformatf("SAR code %0d at offset %0.3f uA, expected %0d", got, ios, want));
    sb_trim       = TRIM_S;
    sb_trim_known = 1'b1;
    n_cal++;
    next_low();
  endtask

  // a calibration with the calibration cell at cell_ua, then four reads
  task automatic calibrate_cell(input real cell_ua, input real ios);
    ical_ua = cell_ua;
    calibrate(ios);
    $display("trim_sat: calibration cell %0.2f uA, offset %+0.2f uA: code %0d, TRIM_SAT %b at READY's rise",
             cell_ua, ios, $signed(TRIM_S) + 16, sat_at_ready);
    ical_ua = 5.0;
    for (int c = 0; c < 4; c++) read(c, c % 2 == 0, 1'b1);
    standby(1);
  endtask

  // a read of column c; DOUT checked at the end of the CLK-high half
  task automatic read(input int c, input bit erased, input bit check);
    A        = c[4:0];
    RD       = 1'b1;
    icell_ua = erased ? I_ERASED : I_PROG;
    @(posedge CLK);
    #19;
    n_read += check;
    if (check && DOUT !== erased)
      miss($sformatf("DOUT %b reading an %s cell on column %0d (offset %0.3f uA, code %0d)",
                     DOUT, erased ? "erased" : "programmed", c, ios_ua, $signed(TRIM_S)));
    next_low();
  endtask

  task automatic standby(input int n);
    logic d;
    RD = 1'b0;
    d  = DOUT;
    repeat (n) next_low();
    if (DOUT !== d) miss($sformatf("DOUT changed in standby, %b to %b", d, DOUT));
  endtask

  // A read of a cell_ua cell on column c at the level that MODE held at the
  // last falling edge (mode_now); MODE then moves to a value of another level
  // for the CLK-low half and to next_mode 5 ns after the rising edge, for the
  // read after this one. DOUT is checked against the trip of the level.
  real  level_cells[4] = '{1.0, 4.0, 6.0, 10.0};
  logic level_answer[3][4];
  initial foreach (level_answer[i, j]) level_answer[i][j] = 1'bx;

  function automatic int cell_index(input real cell_ua);
    foreach (level_cells[i]) if (level_cells[i] == cell_ua) return i;
    return -1;
  endfunction

  function automatic logic [1:0] other_mode(input logic [1:0] m);
    return mode_level(m) == L_ERASE_VERIFY ? 2'b01 : 2'b10;
  endfunction

  task automatic level_read(input int c, input real cell_ua, input logic [1:0] mode_now,
                            input logic [1:0] next_mode);
    logic   want;
    level_t level;
    level    = mode_level(mode_now);
    A        = c[4:0];
    RD       = 1'b1;
    icell_ua = cell_ua;
    MODE     = other_mode(mode_now);
    @(posedge CLK);
    #5;
    MODE = next_mode;
    #14;
    n_level++;
    if (read_level != level)
      miss($sformatf("scoreboard level %s for a read after MODE %b", read_level.name(), mode_now));
    want = cell_ua > trip_ua(level);
    if (cell_index(cell_ua) >= 0) level_answer[level][cell_index(cell_ua)] = DOUT;
    if (DOUT !== want)
      miss($sformatf("DOUT %b reading a %0.1f uA cell on column %0d at the %s level (MODE %b), expected %b",
                     DOUT, cell_ua, c, level.name(), mode_now, want));
    next_low();
  endtask

  // verify reads: cells of 1.0, 4.0, 6.0 and 10 uA, MODE changing before
  // every read through every pair of values, standby now and then
  task automatic level_reads(input int n);
    logic [1:0] mode_now, next_mode;
    mode_now = MODE;
    for (int k = 0; k < n; k++) begin
      next_mode = 2'((mode_now + 1 + (k + k / 3) % 3) % 4);
      level_read((k * 5) % 32, level_cells[(k + k / 16) % 4], mode_now, next_mode);
      mode_now = next_mode;
      if (k % 12 == 11) begin
        next_mode = 2'((mode_now + 2) % 4);
        RD   = 1'b0;
        MODE = next_mode;
        next_low();
        next_low();
        mode_now = next_mode;
      end
    end
  endtask

  // program-verify of 1.0 and 4.0 uA cells and erase-verify of 10 and 6.0 uA
  // cells, each beside a read of the same cell
  task automatic verify_cases(input int c);
    level_read(c, 1.0, 2'b00, 2'b01);
    level_read(c, 1.0, 2'b01, 2'b11);
    level_read(c, 4.0, 2'b11, 2'b01);
    level_read(c, 4.0, 2'b01, 2'b00);
    level_read(c, 10.0, 2'b00, 2'b10);
    level_read(c, 10.0, 2'b10, 2'b00);
    level_read(c, 6.0, 2'b00, 2'b10);
    level_read(c, 6.0, 2'b10, 2'b00);
  endtask

  function automatic string answer(input level_t level, input real cell_ua);
    return $sformatf("%b", level_answer[level][cell_index(cell_ua)]);
  endfunction

  // TRIM_LD in run mode for one cycle, with a read beside it
  task automatic load(input logic [4:0] v);
    TRIM_IN  = v;
    TRIM_LD  = 1'b1;
    A        = v;
    RD       = 1'b1;
    icell_ua = I_ERASED;
    next_low();
    TRIM_LD = 1'b0;
    TRIM_IN = ~v;
    if (TRIM_S !== (v ^ 5'b10000)) miss($sformatf("TRIM_S %b after loading TRIM_IN %b", TRIM_S, v));
    if (HALF_N !== 1'b1) miss($sformatf("HALF_N %b after loading TRIM_IN %b", HALF_N, v));
    RD = 1'b0;
    next_low();
    if (TRIM_S !== (v ^ 5'b10000)) miss($sformatf("TRIM_S %b a cycle after loading %b", TRIM_S, v));
  endtask

  // TRIM_LD sampled high at the rising edge that begins calibration cycle n
  task automatic load_in_calibration(input int n, input logic [4:0] v);
    ios_ua  = 1.3;
    RD      = 1'b0;
    TRIM_LD = 1'b0;
    RST_N   = 1'b0;
    next_low();
    RST_N = 1'b1;
    repeat (n - 1) next_low();
    TRIM_IN = v;
    TRIM_LD = 1'b1;
    @(posedge CLK);
    #1;
    if (READY !== 1'b1) miss($sformatf("TRIM_LD high at the edge of cycle %0d left READY %b", n, READY));
    next_low();
    TRIM_LD = 1'b0;
    TRIM_IN = ~v;
    if (TRIM_S !== (v ^ 5'b10000))
      miss($sformatf("TRIM_S %b after TRIM_LD in cycle %0d, expected %b", TRIM_S, n, v ^ 5'b10000));
    repeat (8) next_low();
    if (TRIM_S !== (v ^ 5'b10000) || READY !== 1'b1)
      miss($sformatf("8 cycles after TRIM_LD in cycle %0d: TRIM_S %b READY %b", n, TRIM_S, READY));
  endtask

  // RST_N falls at t_in ns into cycle n of a calibration (0: of a run read)
  task automatic reset_inside(input int n, input real t_in);
    if (n > 0) begin
      ios_ua = 1.3;
      RD     = 1'b0;
      RST_N  = 1'b0;
      next_low();
      RST_N = 1'b1;
      repeat (n - 1) next_low();
      @(posedge CLK);
    end else begin
      A        = 5'd17;
      RD       = 1'b1;
      icell_ua = I_ERASED;
      @(posedge CLK);
    end
    #(t_in);
    RST_N = 1'b0;
    #0.1;
    reset_values($sformatf("0.1 ns after RST_N fell %0.1f ns into calibration cycle %0d (0: a run read)",
                           t_in, n));
    RD = 1'b0;
    next_low();
    next_low();
    reset_values("two cycles into the reset");
  endtask

  real   offsets[$];
  string vcd_path;
  bit    erased;
  bit    vcd_on;

  initial begin
    RST_N = 1'b0;
    next_low();
    chk_on = 1'b1;
    next_low();
    next_low();

    // the SAR: both ends, and either side of every code edge
    offsets.push_back(-3.9);
    offsets.push_back(3.9);
    for (int c = -15; c <= 15; c++) begin
      offsets.push_back(STEP_UA * c - EDGE_UA);
      offsets.push_back(STEP_UA * c + EDGE_UA);
    end
    foreach (offsets[i]) calibrate(offsets[i]);

    // calibration status: the calibration cell 3.5 uA off the reference, the
    // offset taking it past the last trial (15 steps) or not, and a healthy cell
    calibrate_cell(1.5, 0.3);
    calibrate_cell(8.5, -0.3);
    calibrate_cell(1.5, 0.1);
    calibrate_cell(8.5, -0.1);
    calibrate_cell(1.0, 0.1);
    calibrate_cell(9.0, -0.1);
    calibrate_cell(5.0, 0.1);

    // reads of every column after calibrations at the ends and the middle
    calibrate(-3.9);
    for (int c = 0; c < 32; c++) begin
      read(c, c % 2 == 0, 1'b1);
      if (c % 8 == 7) standby(2);
    end
    calibrate(0.6);
    for (int c = 31; c >= 0; c--) begin
      read(c, c % 2 == 1, 1'b1);
      if (c % 8 == 0) standby(1);
    end
    calibrate(3.9);
    for (int c = 0; c < 32; c++) read((c * 7) % 32, c % 3 == 0, 1'b1);
    standby(3);

    // verify reads, after calibrations at an end and the middle
    calibrate(-3.6);
    verify_cases(5);
    level_reads(96);
    MODE = 2'b00;
    standby(1);
    calibrate(0.35);
    verify_cases(30);
    level_reads(96);
    MODE = 2'b00;
    standby(1);
    $display("verify: program-verify 1.0 uA reads %s, 4.0 uA reads %s; erase-verify 10 uA reads %s, 6.0 uA reads %s; read 1.0, 4.0, 6.0, 10 uA read %s %s %s %s",
             answer(L_PROGRAM_VERIFY, 1.0), answer(L_PROGRAM_VERIFY, 4.0), answer(L_ERASE_VERIFY, 10.0),
             answer(L_ERASE_VERIFY, 6.0), answer(L_READ, 1.0), answer(L_READ, 4.0), answer(L_READ, 6.0),
             answer(L_READ, 10.0));

    // the test load, in run mode, then in calibration
    ios_ua = 0.1;
    for (int v = 0; v < 32; v++) load(v[4:0]);
    load_in_calibration(1, 5'b00111);
    load_in_calibration(4, 5'b11010);
    load_in_calibration(7, 5'b00000);
    for (int c = 0; c < 4; c++) read(c, c % 2 == 0, 1'b0);
    standby(1);

    // asynchronous resets, each followed by a clean calibration
    reset_inside(4, 8.0);
    calibrate(-2.2);
    reset_inside(7, 30.0);
    calibrate(2.6);
    MODE = 2'b10;
    standby(1);
    reset_inside(0, 8.0);
    calibrate(-0.4);

    // burst: read k on column k mod 4, row k div 4, checkerboard, inverse from row 4
    // dump: the last 32 periods of the run, from 10 ns before the first read's rising edge
    calibrate(0.1);
    standby(2);
    vcd_on = $value$plusargs("vcd=%s", vcd_path);
    for (int k = 0; k < 32; k++) begin
      erased = (((k % 4) + (k / 4)) % 2 == 0) ^ (k >= 16);
      if (k == 0) begin
        A        = 5'd0;
        RD       = 1'b1;
        icell_ua = erased ? I_ERASED : I_PROG;
        #5;
        if (vcd_on) begin
          $dumpfile(vcd_path);
          $dumpvars(0, kv_ctrl_tb.u_ctrl);
        end
      end
      read(k % 4, erased, 1'b1);
    end
    A = 5'd0;
    #5;

    // the run ends with the dump: Icarus's $dumpoff would write every signal as x
    $display("checked: %0d calibrations, %0d reads and %0d reads at a level through the model, %0d output samples in %0d cycles",
             n_cal, n_read, n_level, n_sample, ncyc);
    if (failures > MAX_LINES) $display("misses not printed: %0d after the first %0d", failures - MAX_LINES, MAX_LINES);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
