// Co-simulation wrapper of ldo_cal for ngspice's d_cosim (Icarus, "ivlng").
// One input vector and one output vector, so the port order seen by d_cosim cannot
// be reordered by a tool; d_cosim maps vector bits MSB first onto the node lists in
// benches/inc/cal_logic.sp.
//   i = {clk, rst_n, en, cmp, vok}
//   o = {on, cal, ssh, ssr, stb, trim[5:0], cal_done}
`timescale 1ns / 1ps

module ldo_cal_cosim (
    input  logic [4:0]  i,
    output logic [11:0] o
);
  ldo_cal u_cal (
      .clk     (i[4]),
      .rst_n   (i[3]),
      .en      (i[2]),
      .cmp     (i[1]),
      .vok     (i[0]),
      .on      (o[11]),
      .cal     (o[10]),
      .ssh     (o[9]),
      .ssr     (o[8]),
      .stb     (o[7]),
      .trim    (o[6:1]),
      .cal_done(o[0])
  );
endmodule
