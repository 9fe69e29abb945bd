module three(a, b, c, y);
  input a;
  input b;
  input c;
  output y;
  wire an;
  wire n2;
  sky130_fd_sc_hd__inv_1 first (
    .A(a),
    .Y(an)
  );
  sky130_fd_sc_hd__nand2_1 second (
    .A(an),
    .B(b),
    .Y(n2)
  );
  sky130_fd_sc_hd__nor2_1 third (
    .A(n2),
    .B(c),
    .Y(y)
  );
endmodule
