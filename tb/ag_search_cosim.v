// ag_search in one input and one output vector for ngspice's d_cosim
`timescale 1ns / 1ps

module ag_search_cosim (
  input  wire [4:0]  inputs,
  output wire [10:0] outputs
);

  // d_cosim takes each vector most significant bit first, so the bridges list the pins
  // from CLK down to DUMP and from C_EN[6] down to BUSY
  ag_search logic_core (
    .CLK   (inputs[4]),
    .RST_N (inputs[3]),
    .TRIG  (inputs[2]),
    .PD    (inputs[1]),
    .DUMP  (inputs[0]),
    .C_EN  (outputs[10:4]),
    .F_SEL (outputs[3:1]),
    .BUSY  (outputs[0])
  );

endmodule
