module nand(a, b, y);
  input a;
  input b;
  output y;
  sky130_fd_sc_hd__nand2_1 only (
    .A(a),
    .B(b),
    .Y(y)
  );
endmodule
