// Self-checking testbench for lifsynth_gray_counter and lifsynth_sync
`timescale 1ns / 1ps

module gray_sync_tb;

    // half periods whole in ps, so that the expected count is exact
    localparam real REFERENCE_HALF_NS = 4.808;

    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    function automatic logic [3:0] to_binary(input logic [3:0] gray);
        logic [3:0] value;
        value[3] = gray[3];
        for (int i = 2; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
        return value;
    endfunction

    function automatic int bits_set(input logic [3:0] value);
        int total = 0;
        for (int i = 0; i < 4; i++) total += int'(value[i]);
        return total;
    endfunction

    // devices
    logic       div_clk = 1'b0;
    logic       ref_clk = 1'b0;
    logic       rst_n;
    logic [3:0] gray;
    logic [3:0] data = 4'd0;
    logic [3:0] rising_q, falling_q, preset_q;
    logic [3:0] sampled;

    lifsynth_gray_counter #(.WIDTH(4)) counter (.clk(div_clk), .rst_n(rst_n), .gray(gray));

    lifsynth_sync #(.WIDTH(4), .STAGES(2)) rising_sync (
        .clk(ref_clk), .rst_n(rst_n), .d(data), .q(rising_q)
    );
    lifsynth_sync #(.WIDTH(4), .STAGES(2), .FALLING(1'b1)) falling_sync (
        .clk(ref_clk), .rst_n(rst_n), .d(data), .q(falling_q)
    );
    lifsynth_sync #(.WIDTH(4), .STAGES(3), .RESET_VALUE(4'b1010)) preset_sync (
        .clk(ref_clk), .rst_n(rst_n), .d(data), .q(preset_q)
    );
    lifsynth_sync #(.WIDTH(4), .STAGES(2), .FALLING(1'b1)) gray_sample (
        .clk(ref_clk), .rst_n(rst_n), .d(gray), .q(sampled)
    );

    // clocks
    real div_half_ns = 2.5;
    bit  div_running = 1'b0;

    initial begin
        forever begin
            #(REFERENCE_HALF_NS);
            ref_clk = ~ref_clk;
        end
    end

    initial begin
        forever begin
            wait (div_running);
            #(div_half_ns);
            div_clk = ~div_clk;
        end
    end

    initial begin
        logic [3:0] previous, expected;
        int         bad, changes;

        // reset values
        #0.5;
        rst_n = 1'b0;
        #3;
        report("sync reset", rising_q === 4'd0 && falling_q === 4'd0 && preset_q === 4'b1010,
               $sformatf("rising %b falling %b preset %b", rising_q, falling_q, preset_q));
        report("gray reset", gray === 4'd0, $sformatf("gray %b", gray));

        // Gray sequence, one bit a step
        rst_n = 1'b1;
        div_running = 1'b1;
        previous = gray;
        bad = 0;
        for (int n = 1; n <= 100; n++) begin
            @(posedge div_clk);
            #0.1;
            changes = bits_set(gray ^ previous);
            expected = 4'(n);
            if (changes != 1 || to_binary(gray) != expected) bad++;
            previous = gray;
        end
        report("gray sequence", bad == 0, $sformatf("%0d of 100 steps wrong", bad));
        div_running = 1'b0;

        // rising-edge latency
        @(negedge ref_clk);
        data = 4'd5;
        @(posedge ref_clk);
        #0.1;
        report("rising after 1", rising_q == 4'd0, $sformatf("q %0d", rising_q));
        @(posedge ref_clk);
        #0.1;
        report("rising after 2", rising_q == 4'd5, $sformatf("q %0d", rising_q));

        // falling-edge latency, and no change on the rising edges
        @(posedge ref_clk);
        data = 4'd9;
        @(negedge ref_clk);
        #0.1;
        report("falling after 1", falling_q == 4'd5, $sformatf("q %0d", falling_q));
        @(posedge ref_clk);
        #0.1;
        report("falling holds on rise", falling_q == 4'd5, $sformatf("q %0d", falling_q));
        @(negedge ref_clk);
        #0.1;
        report("falling after 2", falling_q == 4'd9, $sformatf("q %0d", falling_q));

        // three stages
        @(negedge ref_clk);
        data = 4'd3;
        repeat (2) @(posedge ref_clk);
        #0.1;
        report("three stages after 2", preset_q == 4'd9, $sformatf("q %0d", preset_q));
        @(posedge ref_clk);
        #0.1;
        report("three stages after 3", preset_q == 4'd3, $sformatf("q %0d", preset_q));

        // asynchronous reset
        #1.3;
        rst_n = 1'b0;
        #0.1;
        report("async reset", rising_q === 4'd0 && falling_q === 4'd0 && preset_q === 4'b1010
               && gray === 4'd0, "");
        #5;
        rst_n = 1'b1;

        // Gray count sampled across clocks: every sample is one that the
        // counter held, so the step between samples is 2 or 3 at 230.7 MHz,
        // and a window of 416 cycles is within one count of f*T.
        div_half_ns = 2.167;
        div_running = 1'b1;
        repeat (4) @(posedge ref_clk);
        begin
            logic [3:0] last, now, step;
            int         total, low_steps, high_steps;
            real        expected_count;
            bad = 0;
            total = 0;
            low_steps = 0;
            high_steps = 0;
            @(posedge ref_clk);
            last = to_binary(sampled);
            for (int n = 0; n < 4160; n++) begin
                @(posedge ref_clk);
                now = to_binary(sampled);
                step = now - last;
                if (step == 4'd2) low_steps++;
                else if (step == 4'd3) high_steps++;
                else bad++;
                total += int'(step);
                last = now;
            end
            expected_count = 4160.0 * REFERENCE_HALF_NS / div_half_ns;
            report("sampled steps", bad == 0,
                   $sformatf("%0d steps of 2, %0d of 3, %0d others", low_steps, high_steps, bad));
            report("sampled count", (real'(total) - expected_count) < 1.0
                   && (expected_count - real'(total)) < 1.0,
                   $sformatf("%0d counted, %.3f expected", total, expected_count));
        end

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
