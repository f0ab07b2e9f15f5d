module small(A, CLK, RST_N, Q);
  input [1:0] A;
  wire [1:0] A;
  input CLK;
  input RST_N;
  output [1:0] Q;
  wire [1:0] D;
  wire \net.x[0] ;
  (* src = "small.sv:9" *)
  sg13g2_nand2_1 _1_ (
    .A(A[0]),
    .B(A[1]),
    .Y(\net.x[0] )
  );
  sg13g2_inv_1 \inv$2  (
    .A(\net.x[0] ),
    .Y(D[0])
  );
  /* the second bit is a plain copy of the input */
  sg13g2_dfrbpq_1 _3_ (
    .CLK(CLK),
    .D(D[0]),
    .Q(Q[0]),
    .RESET_B(RST_N)
  );
  sg13g2_dfrbpq_1 _4_ (
    .CLK(CLK),
    .D(D[1]),
    .Q(Q[1]),
    .RESET_B(RST_N)
  );
  assign D[1] = A[1];
endmodule
