// Drives the boundary logic through every control setting and checks its pads against the mode table.

module testbench;

    reg  [3:0] d0, d1, d2, d3, oe;
    reg  [1:0] sel, mode;
    reg        oe_n, lock, flip;
    wire [3:0] pad_out, pad_oe;
    wire       ie;
    reg  [3:0] want_out, want_oe;
    integer    step, errors;

    boundary dut (.d0(d0), .d1(d1), .d2(d2), .d3(d3), .sel(sel), .mode(mode), .oe(oe), .oe_n(oe_n),
                  .lock(lock), .flip(flip), .pad_out(pad_out), .pad_oe(pad_oe), .ie(ie));

    initial begin
        errors = 0;
        for (step = 0; step < 4096; step = step + 1) begin
            {sel, mode, oe, oe_n, lock, flip} = step[11:0];
            d0 = step * 7;
            d1 = step * 13;
            d2 = step * 3;
            d3 = ~step;
            #1;
            want_out = (sel == 0 ? d0 : sel == 1 ? d1 : sel == 2 ? d2 : d3) ^ {4{mode == 3 && flip}};
            want_oe = oe_n ? 4'h0 : mode == 0 ? 4'h0 : lock || mode == 1 ? 4'hf : oe;
            if (pad_out !== want_out || pad_oe !== want_oe || ie !== (mode == 0))
                errors = errors + 1;
        end
        $display("errors %0d of %0d", errors, step);
        $finish;
    end

endmodule
