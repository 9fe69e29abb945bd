// Boundary logic of the I/O macro: source select, enable decode and pad-side staging.

module boundary (
    input  [1:0] d0,
    input  [1:0] d1,
    input  [1:0] d2,
    input  [1:0] d3,
    input  [1:0] sel,
    input  [1:0] mode,
    input  [1:0] oe,
    input        oe_n,
    input        lock,
    input        flip,
    output [1:0] pad_out,
    output [1:0] pad_oe,
    output       ie
);

    // ENABLE DECODE
    // Mode 00 holds every pad off and turns the receivers on, 01 drives every
    // pad, 10 and 11 drive the pads whose oe is set, and 11 inverts their data
    // while flip is set. Lock keeps every pad driving in modes 01 to 11, and
    // oe_n turns every pad off.
    wire active = mode[1] | mode[0];
    wire all = mode[0] & ~mode[1];
    wire flip_n = ~(mode[1] & mode[0] & flip);
    wire lock_n = ~(lock & active);
    assign ie = ~active;

    boundary_pad pad0 (.d0(d0[0]), .d1(d1[0]), .d2(d2[0]), .d3(d3[0]), .sel(sel), .oe(oe[0]), .all(all), .mode(mode),
                       .flip_n(flip_n), .lock_n(lock_n), .oe_n(oe_n),
                       .pad_out(pad_out[0]), .pad_oe(pad_oe[0]));
    boundary_pad pad1 (.d0(d0[1]), .d1(d1[1]), .d2(d2[1]), .d3(d3[1]), .sel(sel), .oe(oe[1]), .all(all), .mode(mode),
                       .flip_n(flip_n), .lock_n(lock_n), .oe_n(oe_n),
                       .pad_out(pad_out[1]), .pad_oe(pad_oe[1]));

endmodule

// The cells below are kit-neutral and kept, because synthesis would remove the
// staging as a double inversion and remap the mux tree onto AOI and NAND cells.
module boundary_pad (
    input        d0,
    input        d1,
    input        d2,
    input        d3,
    input  [1:0] sel,
    input        oe,
    input        all,
    input  [1:0] mode,
    input        flip_n,
    input        lock_n,
    input        oe_n,
    output       pad_out,
    output       pad_oe
);

    wire low, high, picked, data, data_n, data_nn, data_nnn;
    wire enable_n, drive, drive_n;

    // MUX TREE
    (* keep *) SUTAU_MUX2I low_mux  (.A0(d0), .A1(d1), .S(sel[0]), .Y(low));
    (* keep *) SUTAU_MUX2I high_mux (.A0(d2), .A1(d3), .S(sel[0]), .Y(high));
    (* keep *) SUTAU_MUX2I pick_mux (.A0(low), .A1(high), .S(sel[1]), .Y(picked));
    (* keep *) SUTAU_XNOR2 flipper  (.A(picked), .B(flip_n), .Y(data));

    // PAD ENABLE
    (* keep *) SUTAU_O22AI enable (.A1(oe), .A2(all), .B1(mode[1]), .B2(mode[0]), .Y(enable_n));
    (* keep *) SUTAU_A21OI gate   (.A1(enable_n), .A2(lock_n), .B1(oe_n), .Y(drive));

    // OUTPUT STAGING
    (* keep *) SUTAU_INV1 data_x1  (.A(data), .Y(data_n));
    (* keep *) SUTAU_INV2 data_x2  (.A(data_n), .Y(data_nn));
    (* keep *) SUTAU_INV4 data_x4  (.A(data_nn), .Y(data_nnn));
    (* keep *) SUTAU_INV8 data_x8  (.A(data_nnn), .Y(pad_out));
    (* keep *) SUTAU_INV1 drive_x1 (.A(drive), .Y(drive_n));
    (* keep *) SUTAU_INV4 drive_x4 (.A(drive_n), .Y(pad_oe));

endmodule
