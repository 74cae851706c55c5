// The clock gate's AND on sg13g2_and2_2
module \$and (A, B, Y);
  parameter A_SIGNED = 0;
  parameter B_SIGNED = 0;
  parameter A_WIDTH = 1;
  parameter B_WIDTH = 1;
  parameter Y_WIDTH = 1;

  input  [A_WIDTH-1:0] A;
  input  [B_WIDTH-1:0] B;
  output [Y_WIDTH-1:0] Y;

  generate
    if (A_WIDTH != 1 || B_WIDTH != 1 || Y_WIDTH != 1) begin : wide
      wire _TECHMAP_FAIL_ = 1'b1;
    end else begin : single
      sg13g2_and2_2 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
    end
  endgenerate
endmodule
