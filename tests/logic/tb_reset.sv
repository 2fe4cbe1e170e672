// Reset test of ldo_cal: every register starts at x (Icarus' power-up state), rst_n
// is undefined until 100 ns, then reset is applied before the first clock edge (so no
// edge can clean a register up before the reset does) and held with the clock
// running and the inputs at defined levels. Every output bit must then be 0 or 1,
// while reset is held and after its release.
// Prints: reset_unknowns = N (output bits found x or z at either check).
`timescale 1ns / 1ps

module tb_reset;
  logic clk = 1'b0;
  logic rst_n = 1'bx, en = 1'b1, vok = 1'b1, cmp = 1'b0;
  wire on, cal, ssh, ssr, stb, cal_done;
  wire [5:0] trim;

  ldo_cal dut (.clk, .rst_n, .en, .cmp, .vok, .on, .cal, .ssh, .ssr, .stb,
               .trim, .cal_done);

  always #250 clk = ~clk;  // 2 MHz

  wire [11:0] outs = {on, cal, ssh, ssr, stb, trim, cal_done};
  logic [11:0] unknown = '0;

  task automatic look(input string when);
    for (int i = 0; i < 12; i++)
      if (outs[i] === 1'bx || outs[i] === 1'bz) unknown[i] = 1'b1;
    $display("%s: on%b cal%b ssh%b ssr%b stb%b trim %b cal_done%b", when,
             on, cal, ssh, ssr, stb, trim, cal_done);
  endtask

  integer n;
  initial begin
    #100 rst_n = 1'b0;               // x to 0: asynchronous assert, no edge yet
    repeat (3) @(posedge clk);
    #100 look("reset held");
    rst_n = 1'b1;
    repeat (6) @(posedge clk);       // release through the reset synchroniser
    #100 look("after release");
    n = 0;
    for (int i = 0; i < 12; i++) n += unknown[i];
    $display("reset_unknowns = %0d", n);
    $finish;
  end
endmodule
