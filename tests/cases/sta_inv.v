// One eras_inv_1 between two ports: OpenSTA times the A->Y arc (tests/test_34_sta.py).
module sta_inv (in, out);
  input in;
  output out;
  eras_inv_1 u1 (.A(in), .Y(out));
endmodule
