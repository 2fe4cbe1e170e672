// Self-checking bench of ldo_cal around a behavioural model of the analog, held cycle by cycle against the
// calibration sequence (a reference written from its table, below), never against the RTL's own registers.
// Model: the OTA offset is `off` LSB (fractional). A code c adds (c - 32) LSB that raise the output, so the
// latch reads cmp = 1 (output above its diode-side node: "code too large") when (c - 32) - off > 0; the search
// ends near code 32 + off. The latch updates cmp only on a strobe, 100 ns into the strobe cycle, and holds it
// otherwise (an SR latch behind a StrongARM); a strobe sooner than T_SETTLE after a code change compares the
// previous code.
// In R2 mode the model drives the opposite of the strobe's result outside strobes (from 1 ns after the strobe
// cycle ends), so a decision taken on anything but the capture at the edge ending the strobe cycle gives a
// different code.
// Prints at the end: bench_checks = M and bench_failures = N.
`timescale 1ns / 1ps

module tb_ldo_cal;
  localparam real TCK = 500.0;  // 2 MHz
  localparam real TIN = 100.0;  // inputs change this long after a rising edge, never on one

  // --- the sequence's counts
  localparam int N_SYNC = 2;    // EN, vok and the reset's release: two-flop synchronisers
  localparam int N_WAIT = 16;   // cycles of vok before the search
  localparam int N_BIT  = 6;    // a bit: set, settle x3, strobe, decide
  localparam int PH_STB = 4;    // the strobe's cycle within a bit
  localparam int N_PREP = 2;
  localparam int K_SAR  = N_SYNC + N_WAIT;         // first SAR cycle, counted in edges from vok's rise
  localparam int K_STB0 = K_SAR + PH_STB;          // the MSB's strobe
  localparam int K_RUN  = K_SAR + 6 * N_BIT + N_PREP;
  // Settle: set + 3 settle cycles, PH_STB = 4 cycles (2.0 us) from a code change to its strobe, as the sequence
  // has it. The trim bench's calibration transient (schematic, nominal part; tt at 27 C, slow_cold and fast_hot
  // at -40 and 125 C; VIN 2.4-3.6 V) brings out - dio within half an LSB at out (36-44 mV) of its value at the
  // strobe 1.29 us after a code change at worst (fast_hot, 125 C, VIN 3.6 V, a 1.1 V swing): the model's latch
  // compares the previous code when its strobe comes sooner than T_SETTLE = 1.3 us, and the bench requires
  // exactly PH_STB cycles, 1.5 times it.
  localparam real T_SETTLE = 1300.0;

  logic clk = 1'b0, clk_run = 1'b1;
  logic rst_n = 1'b0, en = 1'b0, vok = 1'b0, cmp = 1'b0;
  wire on, cal, ssh, ssr, stb, cal_done;
  wire [5:0] trim;

  ldo_cal dut (.clk, .rst_n, .en, .cmp, .vok, .on, .cal, .ssh, .ssr, .stb,
               .trim, .cal_done);

  always #(TCK / 2) if (clk_run) clk = ~clk;

  // --- the table's rows: {on, cal, ssh, ssr, stb, cal_done}
  localparam logic [5:0] R_IDLE = 6'b010100, R_WAIT = 6'b111000, R_STB = 6'b111010,
                         R_PREP = 6'b110100, R_RUN = 6'b100001;
  wire [5:0] row = {on, cal, ssh, ssr, stb, cal_done};

  integer checks = 0, failures = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 30) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

  // rising edges of the clock, read mid-cycle only
  integer ncyc = 0;
  always @(posedge clk) ncyc <= ncyc + 1;

  // ---------------- analog model ----------------
  real off = 0.0;
  bit  r2_mode = 1'b0;
  bit  last_res = 1'b0;
  realtime t_code = 0.0;
  logic [5:0] code_old = 6'd32, code_new = 6'd32;
  always @(trim) begin
    code_old = code_new;
    code_new = trim;
    t_code   = $realtime;
  end
  always @(posedge stb) begin : latch
    logic [5:0] c;
    c = ($realtime - t_code >= T_SETTLE) ? code_new : code_old;
    check($realtime - t_code >= T_SETTLE,
          $sformatf("strobe %0.2f us after a code change, before the analog settles", ($realtime - t_code) / 1000.0));
    #100;
    last_res = (($itor(c) - 32.0) - off) > 0.0;
    cmp = last_res;
  end
  always @(negedge stb) if (r2_mode) begin
    #1 cmp = ~last_res;
  end

  // ---------------- reference sequence ----------------
  // IDLE leaves on EN; WAIT counts 16 cycles of vok (a low vok restarts the count); SAR tries 6 bits MSB first
  // from code 32 and clears a bit whose code is too large; PREP lasts 2 cycles; EN low returns to IDLE from
  // every state, vok low from SAR, PREP and RUN; the return to IDLE reloads code 32. EN, vok and the reset's
  // release act two edges late (the synchronisers); the reset's assertion acts at once.
  typedef enum logic [2:0] {X_IDLE, X_WAIT, X_SAR, X_PREP, X_RUN} xs_t;
  xs_t        xs = X_IDLE;
  integer     xn = 0;                 // WAIT: cycles of vok; SAR: 0..35; PREP: 0..1
  logic [5:0] xcode = 6'd32;
  logic [1:0] xrst = 2'b00, xen = 2'b00, xvok = 2'b00;

  task automatic x_idle();
    xs    = X_IDLE;
    xn    = 0;
    xcode = 6'd32;
  endtask

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      xrst = 2'b00;
      xen  = 2'b00;
      xvok = 2'b00;
      x_idle();
    end else begin
      if (xrst[1]) begin
        if (!xen[1]) x_idle();
        else case (xs)
          X_IDLE: begin xs = X_WAIT; xn = 0; end
          X_WAIT: if (!xvok[1]) xn = 0;
                  else if (xn == N_WAIT - 1) begin xs = X_SAR; xn = 0; end
                  else xn++;
          X_SAR:  if (!xvok[1]) x_idle();
                  else begin
                    if (xn % N_BIT == N_BIT - 1) begin : decide
                      integer b;
                      b = 5 - xn / N_BIT;
                      if ((($itor(xcode) - 32.0) - off) > 0.0) xcode[b] = 1'b0;
                      if (b > 0) xcode[b - 1] = 1'b1;
                    end
                    if (xn == 6 * N_BIT - 1) begin xs = X_PREP; xn = 0; end
                    else xn++;
                  end
          X_PREP: if (!xvok[1]) x_idle();
                  else if (xn == N_PREP - 1) xs = X_RUN;
                  else xn++;
          default: if (!xvok[1]) x_idle();   // RUN
        endcase
        xen  = {xen[0], en};
        xvok = {xvok[0], vok};
      end
      xrst = {xrst[0], 1'b1};
    end

  function automatic logic [5:0] x_row();
    case (xs)
      X_IDLE:  return R_IDLE;
      X_WAIT:  return R_WAIT;
      X_SAR:   return (xn % N_BIT == PH_STB) ? R_STB : R_WAIT;
      X_PREP:  return R_PREP;
      default: return R_RUN;
    endcase
  endfunction

  // ---------------- per-cycle monitors (mid-cycle, outputs settled) ----------------
  bit  mon = 1'b0;                 // enabled once reset is applied
  logic [5:0] trim_prev;
  logic stb_prev = 1'b0, done_prev = 1'b0;
  integer frozen_edges = 0;
  always @(negedge clk) if (mon) begin
    check(row === x_row() && trim === xcode,
          $sformatf("sequence: %s(%0d) expects %b code %0d, outputs %b code %0d",
                    xs.name(), xn, x_row(), xcode, row, trim));
    check(!(ssh && ssr), "ssh and ssr both high");
    check(!(stb && stb_prev), "stb high for more than one cycle");
    if (done_prev && cal_done && trim !== trim_prev) frozen_edges++;
    trim_prev = trim;
    stb_prev  = stb;
    done_prev = cal_done;
  end

  // ---------------- helpers ----------------
  function automatic integer expected_code(input real o);
    // SAR on "keep if c <= 32 + off" (cmp = 0): the largest code at or below 32 + off, clamped.
    integer e;
    e = $rtoi($floor(32.0 + o));
    if (32.0 + o < 0.0) e = 0;    // $rtoi truncates towards 0: clamp negative side
    if (e < 0) e = 0;
    if (e > 63) e = 63;
    return e;
  endfunction

  // n rising edges, then TIN into the cycle: every input change falls mid-cycle
  task automatic cycles(input integer n);
    repeat (n) @(posedge clk);
    #(TIN);
  endtask

  // mid-cycle of the cycle that the next rising edge starts
  task automatic sample();
    @(posedge clk);
    @(negedge clk);
  endtask

  // Wait for CAL_DONE, at most tmax ns (no fork: portable across Icarus versions).
  task automatic wait_done(input real tmax);
    realtime t0;
    t0 = $realtime;
    while (cal_done !== 1'b1 && $realtime - t0 < tmax) @(posedge clk or posedge cal_done);
    #(TIN);
  endtask

  task automatic to_idle();
    en  = 1'b0;
    vok = 1'b0;
    cycles(4);
    check(row === R_IDLE && trim === 6'd32, "not the IDLE row 4 cycles after EN low");
  endtask

  // EN high, then vok rising at an odd time: returns with n0 = edges so far (cycle k follows edge n0 + k)
  task automatic start(input real o, input bit r2, output integer n0);
    off     = o;
    r2_mode = r2;
    cmp     = r2 ? 1'b1 : 1'b0;   // arbitrary latch power-up state
    en = 1'b1;
    cycles(3);
    #(37.0);
    vok = 1'b1;
    n0  = ncyc;
  endtask

  // One calibration from vok's rise to RUN, every cycle against the sequence's counts.
  realtime t_vok;
  task automatic calibrate(input real o, input bit r2, output integer code, output real dt_us);
    integer n0, k, nstb, last_chg, nprep, k_run;
    realtime t_done;
    logic [5:0] tr;
    start(o, r2, n0);
    t_vok = $realtime;
    tr = trim;
    nstb = 0; last_chg = 0; nprep = 0; k_run = 0; t_done = 0.0;
    for (k = 1; k <= K_RUN + 4; k++) begin
      sample();
      if (trim !== tr) begin last_chg = k; tr = trim; end
      if (stb) begin
        check(k == K_STB0 + N_BIT * nstb,
              $sformatf("strobe %0d in cycle %0d after vok, not %0d", nstb, k, K_STB0 + N_BIT * nstb));
        if (nstb == 0)
          check(last_chg == 0, $sformatf("code moved in cycle %0d, before the first strobe", last_chg));
        else
          check(k - last_chg == PH_STB,
                $sformatf("strobe %0d cycles after its code changed, not %0d (set, settle x3)",
                          k - last_chg, PH_STB));
        nstb++;
      end
      if (row === R_PREP) nprep++;
      if (cal_done === 1'b1 && k_run == 0) begin
        k_run  = k;
        t_done = $realtime - TCK / 2;   // the edge that raised it
      end
    end
    check(nstb == 6, $sformatf("%0d strobes, not 6", nstb));
    check(nprep == N_PREP, $sformatf("PREP lasted %0d cycles, not %0d", nprep, N_PREP));
    check(k_run == K_RUN, $sformatf("CAL_DONE in cycle %0d after vok, not %0d", k_run, K_RUN));
    check(row === R_RUN, "not the RUN row 4 cycles after CAL_DONE");
    dt_us = (t_done - t_vok) / 1000.0;
    code  = trim;
    #(TIN);
  endtask

  // EN alone (which = 0) or vok alone (which = 1) dropped in cycle k after vok's rise, then raised again: the
  // drop acts on the third edge (two synchroniser edges first), and the calibration then starts afresh.
  task automatic drop(input bit which, input integer k);
    integer n0, j;
    string  name;
    real    o;
    name = which ? "vok" : "EN";
    o    = -23.3 + 0.8 * k;
    start(o, 1'b0, n0);
    cycles(k);
    if (which) vok = 1'b0; else en = 1'b0;
    for (j = 1; j <= N_SYNC; j++) begin
      sample();
      check(row !== R_IDLE, $sformatf("%s low in cycle %0d: IDLE %0d edge(s) later, before its synchroniser",
                                      name, k, j));
    end
    sample();
    if (!which || k + N_SYNC >= K_SAR)
      check(row === R_IDLE && trim === 6'd32,
            $sformatf("%s low in cycle %0d: row %b code %0d on the third edge, not IDLE", name, k, row, trim));
    else
      check(row === R_WAIT, $sformatf("vok low in WAIT cycle %0d: left WAIT", k));
    for (j = 1; j <= 30; j++) begin
      sample();
      if (which)
        check(row === R_WAIT && trim === 6'd32,
              $sformatf("vok low since cycle %0d with EN high: row %b, not WAIT", k, row));
      else
        check(row === R_IDLE && trim === 6'd32,
              $sformatf("EN low since cycle %0d: row %b, not IDLE", k, row));
    end
    #(TIN);
    if (which) vok = 1'b1; else en = 1'b1;
    wait_done(60_000.0);
    check(cal_done === 1'b1 && trim == expected_code(o),
          $sformatf("%s dropped in cycle %0d and raised: code %0d, not %0d", name, k, trim, expected_code(o)));
    to_idle();
  endtask

  // ---------------- the run ----------------
  integer code, n0, k, j, nsweep = 0, frz0;
  real o, dt, dtmax = 0.0, dtmin = 1e9, resid;
  initial begin
    cycles(2);
    mon = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    cycles(4);

    // 1. Sweep the offset over the whole range, both signs, ends included.
    for (o = -33.5; o <= 33.51; o = o + 0.25) begin
      calibrate(o, 1'b0, code, dt);
      nsweep++;
      check(code == expected_code(o),
            $sformatf("off %0.2f: code %0d, expected %0d", o, code, expected_code(o)));
      resid = o - (code - 32.0);
      if (32.0 + o > 0.0 && 32.0 + o < 64.0)
        check(resid >= -1.0 && resid <= 1.0,
              $sformatf("off %0.2f: residual %0.2f LSB > 1", o, resid));
      if (o > 31.5)  check(code == 63, $sformatf("off %0.2f not railed high", o));
      if (o < -32.0) check(code == 0,  $sformatf("off %0.2f not railed low", o));
      check(dt <= 40.0, $sformatf("CAL_DONE %0.2f us after vok, later than 40 us", dt));
      if (dt > dtmax) dtmax = dt;
      if (dt < dtmin) dtmin = dt;
      // trim frozen in RUN: 60 cycles, with cmp toggling as if the latch were noisy
      frz0 = frozen_edges;
      repeat (30) begin cycles(1); cmp = ~cmp; cycles(1); end
      check(frozen_edges == frz0, $sformatf("trim moved after CAL_DONE (off %0.2f)", o));
      check(row === R_RUN, "left RUN with EN and vok high");
      to_idle();
    end

    // 2. R2: cmp holds the opposite value outside strobes; codes must not change.
    for (o = -33.5; o <= 33.51; o = o + 0.25) begin
      calibrate(o, 1'b1, code, dt);
      check(code == expected_code(o),
            $sformatf("R2 off %0.2f: code %0d, expected %0d", o, code, expected_code(o)));
      to_idle();
    end
    r2_mode = 1'b0;

    // 3. EN alone, then vok alone, dropped in every cycle from vok's rise to RUN: WAIT, each SAR cycle, both
    //    PREP cycles, RUN.
    for (k = 1; k <= K_RUN + 3; k++) drop(1'b0, k);
    for (k = 1; k <= K_RUN + 3; k++) drop(1'b1, k);

    // 4. IDLE: vok alone moves nothing with EN low; EN dropped in the one IDLE cycle that a vok drop gives
    //    with EN high leaves IDLE to WAIT for the synchroniser's two edges, then returns.
    for (j = 0; j < 20; j++) begin cycles(1); vok = ~vok; end
    vok = 1'b0;
    cycles(1);
    for (j = 0; j < 40; j++) begin
      if (j == 10) vok = 1'b1;
      if (j == 25) vok = 1'b0;
      sample();
      check(row === R_IDLE && trim === 6'd32, $sformatf("EN low, vok %b: row %b, not IDLE", vok, row));
    end
    #(TIN);
    calibrate(9.4, 1'b0, code, dt);
    vok = 1'b0;
    for (j = 1; j <= N_SYNC + 1; j++) sample();
    check(row === R_IDLE && trim === 6'd32, "vok low in RUN: no IDLE row on the third edge");
    #(TIN);
    en = 1'b0;
    for (j = 1; j <= N_SYNC; j++) begin
      sample();
      check(row === R_WAIT, $sformatf("EN low in IDLE, edge %0d: row %b, not WAIT", j, row));
    end
    for (j = 0; j < 10; j++) begin
      sample();
      check(row === R_IDLE, $sformatf("EN low in IDLE: row %b, not back to IDLE", row));
    end
    #(TIN);

    // 5. Clock stopped mid-SAR: outputs hold; restarting finishes right.
    start(19.6, 1'b0, n0);
    cycles(K_SAR + 15);
    begin : stop
      logic [5:0] r0, t0;
      @(negedge clk);
      r0 = row; t0 = trim;
      clk_run = 1'b0;
      #(20_000.0);
      check(row === r0 && trim === t0 && on && cal && ssh, "outputs moved with the clock stopped");
      clk_run = 1'b1;
    end
    wait_done(60_000.0);
    check(cal_done && trim == expected_code(19.6), "after clock stop: wrong code");
    to_idle();

    // 6. Reset: asserted mid-SAR, the IDLE row at once (no edge); released TIN after an edge and 1 ns before
    //    one, the outputs stay IDLE until the fifth edge: two for the reset's synchroniser, two for EN's, one
    //    to leave IDLE.
    for (j = 0; j < 2; j++) begin
      start(-3.2, 1'b0, n0);
      cycles(K_SAR + 7);
      rst_n = 1'b0;
      #(10.0);
      check(row === R_IDLE && trim === 6'd32, "reset mid-SAR: outputs not the IDLE row at once");
      cycles(3);
      if (j == 1) #(TCK - TIN - 1.0);
      rst_n = 1'b1;
      for (k = 1; k <= 2 * N_SYNC; k++) begin
        sample();
        check(row === R_IDLE, $sformatf("reset released: the logic left IDLE on edge %0d after it", k));
      end
      sample();
      check(row === R_WAIT, $sformatf("reset released: row %b on the fifth edge after, not WAIT", row));
      wait_done(60_000.0);
      check(cal_done && trim == expected_code(-3.2), "after reset: wrong code");
      to_idle();
    end

    $display("sweep_points = %0d", nsweep);
    $display("cal_done_min_us = %0.3f", dtmin);
    $display("cal_done_max_us = %0.3f", dtmax);
    $display("trim_frozen_edges = %0d", frozen_edges);
    $display("bench_checks = %0d", checks);
    $display("bench_failures = %0d", failures);
    $finish;
  end

  initial begin
    #(100_000_000.0);
    $display("FAIL: bench timeout");
    $display("bench_checks = %0d", checks);
    $display("bench_failures = %0d", failures + 1);
    $finish;
  end
endmodule
