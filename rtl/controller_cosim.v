// Controller behind one input and one output vector, for ngspice's d_cosim.
`timescale 1ns/1ps
module controller_cosim (
  input  wire [4:0]  in,
  output wire [14:0] out
);
  wire [7:0] code;
  wire       up, dn, rst, pre, cmp_en, valid, ovr;

  // d_cosim lists a vector's bits most significant first: [clk rst_n run cmp ready]
  controller core (
    .clk(in[4]), .rst_n(in[3]), .run(in[2]), .cmp(in[1]), .ready(in[0]),
    .up(up), .dn(dn), .rst(rst), .pre(pre), .cmp_en(cmp_en), .code(code), .valid(valid), .ovr(ovr)
  );

  // [up dn rst pre code0 ... code7 valid ovr cmp_en]
  assign out = {up, dn, rst, pre, code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7],
                valid, ovr, cmp_en};
endmodule
