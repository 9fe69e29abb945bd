// Two fan-in arrivals 60 ps apart at one nand2_1 under the parameters of tests/predict.test.

module fanin(a, b, y);
  input a;
  input b;
  output y;
  wire n1;
  wire n2;

  sky130_fd_sc_hd__inv_1 first (
    .A(a),
    .Y(n1)
  );
  sky130_fd_sc_hd__inv_1 second (
    .A(n1),
    .Y(n2)
  );
  sky130_fd_sc_hd__nand2_1 join (
    .A(n2),
    .B(b),
    .Y(y)
  );
endmodule
