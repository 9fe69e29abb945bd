// One stage of each cell of the sampled libraries, chained from a mux to an inverter.

module sample (
    input  d0,
    input  d1,
    input  sel,
    input  flip,
    input  enable,
    input  lock,
    input  clear,
    output out
);

    wire picked, data, gated, held;

    // Kit-neutral cells with keep, as in the boundary logic, so that each
    // stage stays its own cell. Every side input comes from a port.
    (* keep *) SUTAU_MUX2I pick    (.A0(d0), .A1(d1), .S(sel), .Y(picked));
    (* keep *) SUTAU_XNOR2 flipper (.A(picked), .B(flip), .Y(data));
    (* keep *) SUTAU_NAND2 gate    (.A(data), .B(enable), .Y(gated));
    (* keep *) SUTAU_A21OI hold    (.A1(gated), .A2(lock), .B1(clear), .Y(held));
    (* keep *) SUTAU_INV1  drive   (.A(held), .Y(out));

endmodule
