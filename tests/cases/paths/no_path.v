// A port tied to a constant, so no path runs from an input to an output.

module no_path (
    input  a,
    output y
);

    wire n1;

    sky130_fd_sc_hd__inv_1 lost (.A(a), .Y(n1));
    assign y = 1'b0;

endmodule
