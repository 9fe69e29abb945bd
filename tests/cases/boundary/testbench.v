// Drives the boundary logic through every control setting and checks its pads against the mode table.

module testbench;

    reg  [1:0] d0, d1, d2, d3, oe;
    reg  [1:0] sel, mode;
    reg        oe_n, lock, flip;
    wire [1:0] pad_out, pad_oe;
    wire       ie;
    reg  [1:0] want_out, want_oe;
    integer    step, errors;

    boundary dut (.d0(d0), .d1(d1), .d2(d2), .d3(d3), .sel(sel), .mode(mode), .oe(oe), .oe_n(oe_n),
                  .lock(lock), .flip(flip), .pad_out(pad_out), .pad_oe(pad_oe), .ie(ie));

    initial begin
        errors = 0;
        for (step = 0; step < 131072; step = step + 1) begin
            {d3, d2, d1, d0, sel, mode, oe, oe_n, lock, flip} = step[16:0];
            #1;
            want_out = (sel == 0 ? d0 : sel == 1 ? d1 : sel == 2 ? d2 : d3) ^ {2{mode == 3 && flip}};
            want_oe = oe_n ? 2'b00 : mode == 0 ? 2'b00 : lock || mode == 1 ? 2'b11 : oe;
            if (pad_out !== want_out || pad_oe !== want_oe || ie !== (mode == 0))
                errors = errors + 1;
        end
        $display("errors %0d of %0d", errors, step);
        $finish;
    end

endmodule
