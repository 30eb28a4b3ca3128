// Test input for tests/path.test, written for the project
module chain (in, out);
  input in;
  output out;
  wire n1;
  case_nor2 u0 (.A(in), .B(1'b0), .Y(n1));
  case_buf u1 (.A(n1), .X(out));
endmodule
