// Reset test of lifsynth_ctrl: unknown output bits during and after reset
`timescale 1ns / 1ps

module ctrl_reset_tb;

    localparam real REFERENCE_NS = 1000.0 / 104.0;
    localparam int  OUTPUT_BITS = 32 + 1 + 1 + 1 + 2 + 4 + 6 + 6 + 5 + 1 + 1 + 1 + 1;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        vint_rail = 1'b0;
    logic        rst_n;
    logic [2:0]  addr = 3'd4;
    logic        write = 1'b0;
    logic [31:0] wdata = '0;
    logic [31:0] rdata;
    logic        en, close, hold, locked, lost, cal_done, cal_fail;
    logic [1:0]  vpre_sel;
    logic [3:0]  band;
    logic [5:0]  trimp, trimi;
    logic [4:0]  p;

    lifsynth_ctrl dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .div_clk(div_clk), .vint_rail(vint_rail), .addr(addr), .write(write),
        .wdata(wdata), .rdata(rdata), .en(en), .close(close), .hold(hold), .vpre_sel(vpre_sel),
        .band(band), .trimp(trimp), .trimi(trimi), .p(p), .locked(locked), .lost(lost),
        .cal_done(cal_done), .cal_fail(cal_fail)
    );

    // clocks run from time zero
    initial forever #(REFERENCE_NS / 2.0) ref_clk = ~ref_clk;

    // the rail flag changes at times unrelated to either clock
    initial forever begin
        #1713.7 vint_rail = 1'b1;
        #291.3 vint_rail = 1'b0;
    end

    // Divider: p cycles of a VCO whose frequency follows band and preset tap,
    // or of the channel once the loop is closed. It runs in reset as well.
    initial begin
        real megahertz;
        int  ratio;
        forever begin
            ratio = (p === 5'bx || p === 5'bz || p < 5'd8) ? 8 : int'(p);
            if (close === 1'b1) megahertz = 1842.0;
            else if (band !== 4'bx) megahertz = 1760.0 + 10.0 * real'(band)
                                  + 60.0 * ((vpre_sel == 2'd1) ? -0.3 : (vpre_sel == 2'd2) ? 0.3 : 0.0);
            else megahertz = 1842.0;
            #(real'(ratio) * 1000.0 / megahertz / 2.0);
            div_clk = 1'b1;
            #(real'(ratio) * 1000.0 / megahertz / 2.0);
            div_clk = 1'b0;
        end
    end

    // every output bit, sampled just after each clock edge
    logic [OUTPUT_BITS-1:0] outputs, unknown_during, unknown_after;
    bit  in_reset = 1'b1;
    bit  sampling = 1'b0;
    int  samples_during = 0, samples_after = 0;

    assign outputs = {rdata, en, close, hold, vpre_sel, band, trimp, trimi, p,
                      locked, lost, cal_done, cal_fail};

    task automatic sample();
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (in_reset) unknown_during[i] = 1'b1;
                else unknown_after[i] = 1'b1;
            end
        end
        if (in_reset) samples_during++;
        else samples_after++;
    endtask

    always @(ref_clk) if (sampling) begin #0.5; sample(); end
    always @(posedge div_clk) if (sampling) begin #0.3; sample(); end

    task automatic write_register(input logic [2:0] where, input logic [31:0] value);
        @(negedge ref_clk);
        addr = where;
        wdata = value;
        write = 1'b1;
        @(negedge ref_clk);
        write = 1'b0;
        addr = 3'd4;
    endtask

    function automatic int count_bits(input logic [OUTPUT_BITS-1:0] value);
        int total = 0;
        for (int i = 0; i < OUTPUT_BITS; i++) total += int'(value[i]);
        return total;
    endfunction

    initial begin
        unknown_during = '0;
        unknown_after = '0;

        // Reset is applied 0.1 ns in, after every process waits on it, and
        // judged from 0.2 ns on.
        #0.1;
        rst_n = 1'b0;
        #0.1;
        sampling = 1'b1;
        sample();
        #2000;

        // release on a falling edge, away from both clocks' sampling
        @(negedge ref_clk);
        #1.3;
        in_reset = 1'b0;
        rst_n = 1'b1;
        repeat (100) @(posedge ref_clk);

        // Every register, then a cold start in fractional mode, with reads of
        // every address along the way.
        write_register(3'd1, 32'd17);
        write_register(3'd2, 32'd11937634);
        write_register(3'd3, 32'd1150);
        write_register(3'd5, 32'd0);
        write_register(3'd0, 32'd6);
        for (int n = 0; n < 5000; n++) begin
            @(negedge ref_clk);
            addr = 3'(n % 8);
        end

        // a second reset in mid-sequence
        @(negedge ref_clk);
        #2.1;
        in_reset = 1'b1;
        rst_n = 1'b0;
        #1000;
        @(negedge ref_clk);
        #1.3;
        in_reset = 1'b0;
        rst_n = 1'b1;
        repeat (100) @(posedge ref_clk);

        // refused starts: INT 28 in fractional mode and mode 3
        write_register(3'd1, 32'd28);
        write_register(3'd0, 32'd6);
        repeat (50) @(posedge ref_clk);
        write_register(3'd1, 32'd17);
        write_register(3'd0, 32'd7);
        repeat (50) @(posedge ref_clk);

        // integer start, a hop and power-down
        write_register(3'd0, 32'd5);
        repeat (5000) @(posedge ref_clk);
        write_register(3'd1, 32'd18);
        write_register(3'd0, 32'd5);
        repeat (4000) @(posedge ref_clk);
        write_register(3'd0, 32'd0);
        repeat (100) @(posedge ref_clk);

        $display("reset test: %0d samples in reset, %0d after", samples_during, samples_after);
        $display("reset test: unknown output bits %0d in reset (%b), %0d after (%b)",
                 count_bits(unknown_during), unknown_during, count_bits(unknown_after), unknown_after);
        $display("unknowns = %0d", count_bits(unknown_during | unknown_after));
        $finish;
    end

endmodule
