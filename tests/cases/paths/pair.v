// Two short paths for the path export: an a21oi_1 entered at B1 and an xnor2_1.

module pair (
    input  a1,
    input  a2,
    input  b1,
    input  p,
    input  q,
    output y,
    output z
);

    wire n1, n2;

    sky130_fd_sc_hd__a21oi_1 gate (.A1(a1), .A2(a2), .B1(b1), .Y(n1));
    sky130_fd_sc_hd__inv_1 gate_out (.A(n1), .Y(y));
    sky130_fd_sc_hd__xnor2_1 flip (.A(p), .B(q), .Y(n2));
    sky130_fd_sc_hd__inv_2 flip_out (.A(n2), .Y(z));

endmodule
