// Self-checking bench of ldo_cal around a behavioural model of the analog.
// Model: the OTA offset is `off` LSB (fractional). A code c adds (c - 32) LSB that raise
// the output, so the latch reads cmp = 1 (output above its diode-side node: "code too
// large") when (c - 32) - off > 0; the search ends near code 32 + off. The latch updates cmp only on a strobe, 100 ns into the strobe
// cycle, and holds it otherwise (an SR latch behind a StrongARM). The DAC and OTA need
// 1.5 us (the three settle cycles) after a code change: a strobe sooner than that
// compares the previous code.
// In R2 mode the model drives the opposite of the strobe's result outside strobes
// (from 1 ns after the strobe cycle ends), so a decision taken on anything but the
// capture at the edge ending the strobe cycle gives a different code.
// Prints at the end: bench_checks = M and bench_failures = N.
`timescale 1ns / 1ps

module tb_ldo_cal;
  localparam real TCK = 500.0;  // 2 MHz

  logic clk = 1'b0, clk_run = 1'b1;
  logic rst_n = 1'b0, en = 1'b0, vok = 1'b0, cmp = 1'b0;
  wire on, cal, ssh, ssr, stb, cal_done;
  wire [5:0] trim;

  ldo_cal dut (.clk, .rst_n, .en, .cmp, .vok, .on, .cal, .ssh, .ssr, .stb,
               .trim, .cal_done);

  always #(TCK / 2) if (clk_run) clk = ~clk;

  localparam logic [2:0] S_IDLE = 3'd0, S_WAIT = 3'd1, S_SAR = 3'd2, S_PREP = 3'd3,
                         S_RUN = 3'd4;   // ldo_cal's state codes
  integer checks = 0, failures = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 30) $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    end
  endtask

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
    #100;
    c = ($realtime - t_code >= 1500.0) ? code_new : code_old;
    last_res = (($itor(c) - 32.0) - off) > 0.0;
    cmp = last_res;
  end
  always @(negedge stb) if (r2_mode) begin
    #1 cmp = ~last_res;
  end

  // ---------------- per-cycle monitors (mid-cycle, outputs settled) ----------------
  bit  mon = 1'b0;                 // enabled once reset is applied
  logic [5:0] trim_prev;
  logic stb_prev = 1'b0, done_prev = 1'b0;
  logic [2:0] state_prev = 3'd0;
  integer stb_pulses = 0, frozen_edges = 0;
  always @(negedge clk) if (mon) begin
    check(!(ssh && ssr), "ssh and ssr both high (R3)");
    // the architecture's table, row by row, from the state register
    case (dut.state)
      S_IDLE: check({on, cal, ssh, ssr, stb, cal_done} == 6'b010100 && trim == 6'd32,
                      $sformatf("IDLE row: on%b cal%b ssh%b ssr%b stb%b done%b trim%0d",
                                on, cal, ssh, ssr, stb, cal_done, trim));
      S_WAIT: check({on, cal, ssh, ssr, stb, cal_done} == 6'b111000 && trim == 6'd32,
                      "WAIT row");
      S_SAR:  check({on, cal, ssh, ssr, cal_done} == 5'b11100, "SAR row");
      S_PREP: check({on, cal, ssh, ssr, stb, cal_done} == 6'b110100, "PREP row");
      S_RUN:  check({on, cal, ssh, ssr, stb, cal_done} == 6'b100001, "RUN row");
      default:  check(1'b0, "illegal state");
    endcase
    check(!(stb && stb_prev), "stb high for more than one cycle");
    if (stb && !stb_prev) stb_pulses++;
    // after CAL_DONE the code must not move: count edges of any trim bit
    if (done_prev && cal_done && trim !== trim_prev) frozen_edges++;
    if ((dut.state == S_PREP || dut.state == S_RUN) && state_prev != S_SAR
        && trim !== trim_prev) frozen_edges++;
    trim_prev  = trim;
    state_prev = dut.state;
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

  task automatic cycles(input integer n);
    repeat (n) @(posedge clk);
  endtask

  // One calibration from EN high to CAL_DONE. vok rises at an odd time (async).
  realtime t_vok, t_done;
  task automatic calibrate(input real o, input bit r2, output integer code,
                           output real dt_us);
    integer stb0;
    off     = o;
    r2_mode = r2;
    cmp     = r2 ? 1'b1 : 1'b0;   // arbitrary latch power-up state
    en = 1'b1;
    cycles(3);
    #(137.0);
    vok   = 1'b1;
    t_vok = $realtime;
    stb0  = stb_pulses;
    wait_done(100_000.0);
    t_done = $realtime;
    dt_us  = (t_done - t_vok) / 1000.0;
    code   = trim;
    check(cal_done === 1'b1, $sformatf("no CAL_DONE within 100 us (off %0.2f)", o));
    check(stb_pulses - stb0 == 6, $sformatf("%0d strobes, not 6", stb_pulses - stb0));
  endtask

  // Wait for CAL_DONE, at most tmax ns (no fork: portable across Icarus versions).
  task automatic wait_done(input real tmax);
    realtime t0;
    t0 = $realtime;
    while (cal_done !== 1'b1 && $realtime - t0 < tmax) @(posedge clk or posedge cal_done);
  endtask

  task automatic to_idle();
    en  = 1'b0;
    vok = 1'b0;
    cycles(4);
    check(dut.state == S_IDLE, "not IDLE 4 cycles after EN low");
  endtask

  // ---------------- the run ----------------
  integer code, code2, e, nsweep = 0, frz0;
  real o, dt, dtmax = 0.0, dtmin = 1e9, resid;
  initial begin
    cycles(2);
    #1 mon = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    cycles(4);

    // 1. Sweep the offset over the whole range, both signs, ends included.
    for (o = -33.5; o <= 33.51; o = o + 0.25) begin
      calibrate(o, 1'b0, code, dt);
      e = expected_code(o);
      nsweep++;
      check(code == e, $sformatf("off %0.2f: code %0d, expected %0d", o, code, e));
      resid = o - (code - 32.0);
      if (32.0 + o > 0.0 && 32.0 + o < 64.0)
        check(resid >= -1.0 && resid <= 1.0,
              $sformatf("off %0.2f: residual %0.2f LSB > 1", o, resid));
      if (o > 31.5)  check(code == 63, $sformatf("off %0.2f not railed high", o));
      if (o < -32.0) check(code == 0,  $sformatf("off %0.2f not railed low", o));
      // CAL_DONE timing: 2-3 sync + 16 WAIT + 36 SAR + 2 PREP cycles = 27.5-28.5 us
      check(dt >= 27.0 && dt <= 28.6, $sformatf("CAL_DONE %0.2f us after vok", dt));
      check(dt <= 40.0, "CAL_DONE later than 40 us");
      if (dt > dtmax) dtmax = dt;
      if (dt < dtmin) dtmin = dt;
      // trim frozen in RUN: 60 cycles, with cmp toggling as if the latch were noisy
      frz0 = frozen_edges;
      repeat (30) begin cycles(1); cmp = ~cmp; cycles(1); end
      check(frozen_edges == frz0, $sformatf("trim moved after CAL_DONE (off %0.2f)", o));
      check(cal_done && dut.state == S_RUN, "left RUN with EN and vok high");
      to_idle();
    end

    // 2. R2: cmp holds the opposite value outside strobes; codes must not change.
    for (o = -33.5; o <= 33.51; o = o + 0.25) begin
      calibrate(o, 1'b1, code2, dt);
      check(code2 == expected_code(o),
            $sformatf("R2 off %0.2f: code %0d, expected %0d", o, code2, expected_code(o)));
      to_idle();
    end
    r2_mode = 1'b0;

    // 3. EN low mid-calibration (SAR) returns to IDLE with the IDLE row; EN high again
    //    recalibrates to the right code.
    off = 7.3; en = 1'b1; cycles(3); vok = 1'b1;
    cycles(2 + 16 + 10);
    check(dut.state == S_SAR, "not in SAR for the EN test");
    en = 1'b0;
    cycles(3);
    check(dut.state == S_IDLE && {on, cal, ssh, ssr, stb, cal_done} == 6'b010100
          && trim == 32, "EN low mid-SAR: not IDLE row");
    cycles(5);
    en = 1'b1;
    wait_done(60_000.0);
    check(cal_done === 1'b1 && trim == expected_code(7.3), "EN again: no right code");
    cycles(4);

    // 4. vok low after CAL_DONE: IDLE (one cycle, ss reset, code reloaded), then WAIT.
    vok = 1'b0;
    begin : find_idle   // look mid-cycle for the IDLE cycle within 6 cycles
      integer k;
      for (k = 0; k < 6; k++) begin
        @(negedge clk);
        if (dut.state == S_IDLE) disable find_idle;
      end
    end
    check(dut.state == S_IDLE && {on, cal, ssh, ssr, stb, cal_done} == 6'b010100
          && trim == 32, "vok low after CAL_DONE: no IDLE row");
    cycles(3);
    check(dut.state == S_WAIT && {on, cal, ssh, ssr, stb, cal_done} == 6'b111000
          && trim == 32, "vok low with EN high: not WAIT row");
    cycles(30);
    check(dut.state == S_WAIT, "left WAIT without vok");
    vok = 1'b1;
    wait_done(60_000.0);
    check(cal_done && trim == expected_code(7.3), "after vok dip: wrong code");

    // 5. vok low mid-SAR returns to IDLE.
    to_idle();
    off = -12.6; en = 1'b1; cycles(3); vok = 1'b1;
    cycles(2 + 16 + 20);
    vok = 1'b0;
    cycles(3);
    check(dut.state != S_SAR && trim == 32 && !cal_done, "vok low mid-SAR: no return");

    // 6. Clock stopped mid-SAR: state and code hold; restarting finishes right.
    to_idle();
    off = 19.6; en = 1'b1; cycles(3); vok = 1'b1;
    cycles(2 + 16 + 15);
    @(negedge clk);
    begin : stop
      logic [5:0] t0; logic [2:0] s0;
      t0 = trim; s0 = dut.state;
      clk_run = 1'b0;
      #(20_000.0);
      check(trim == t0 && dut.state == s0 && on && cal && ssh, "state moved with clock stopped");
      clk_run = 1'b1;
    end
    wait_done(60_000.0);
    check(cal_done && trim == expected_code(19.6), "after clock stop: wrong code");

    // 7. Reset mid-calibration: IDLE row at once (asynchronous assert).
    to_idle();
    off = -3.2; en = 1'b1; cycles(3); vok = 1'b1;
    cycles(2 + 16 + 7);
    #(100.0);
    rst_n = 1'b0;
    #(10.0);
    check({on, cal, ssh, ssr, stb, cal_done} == 6'b010100 && trim == 32,
          "reset mid-SAR: outputs not IDLE row at once");
    cycles(3);
    rst_n = 1'b1;
    wait_done(60_000.0);
    check(cal_done && trim == expected_code(-3.2), "after reset: wrong code");

    $display("sweep_points = %0d", nsweep);
    $display("cal_done_min_us = %0.3f", dtmin);
    $display("cal_done_max_us = %0.3f", dtmax);
    $display("trim_frozen_edges = %0d", frozen_edges);
    $display("bench_checks = %0d", checks);
    $display("bench_failures = %0d", failures);
    $finish;
  end

  initial begin
    #(50_000_000.0);
    $display("FAIL: bench timeout");
    $display("bench_checks = %0d", checks);
    $display("bench_failures = %0d", failures + 1);
    $finish;
  end
endmodule
