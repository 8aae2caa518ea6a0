// Self-checking testbench for lifsynth_mash
`timescale 1ns / 1ps

module mash_tb;

    localparam int unsigned WIDTH = 24;
    localparam longint MODULUS = 64'd1 << WIDTH;
    localparam int RUN_CYCLES = 1 << 16;
    localparam real REFERENCE_HZ = 104.0e6;

    logic              div = 1'b0;
    logic              reset_n = 1'b1;
    logic              fractional = 1'b1;
    logic [4:0]        int_ratio = 5'd17;
    logic [WIDTH-1:0]  frac = '0;
    logic signed [3:0] y;
    logic [4:0]        p;

    int passed = 0;
    int failed = 0;

    lifsynth_mash #(.WIDTH(WIDTH), .RESET_RATIO(5'd17)) dut (
        .div(div), .reset_n(reset_n), .fractional(fractional),
        .int_ratio(int_ratio), .frac(frac), .y(y), .p(p)
    );

    always #5 div = ~div;

    task automatic report(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS %s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    // Reset is applied and released on the falling edge, away from the clock.
    task automatic restart(input logic [4:0] new_int, input logic [WIDTH-1:0] new_frac);
        @(negedge div);
        reset_n = 1'b0;
        int_ratio = new_int;
        frac = new_frac;
        #1;
        @(negedge div);
        reset_n = 1'b1;
    endtask

    // Reference model, written from the difference equation
    longint model_acc1, model_acc2, model_acc3;
    int     model_c2_old, model_c3_old, model_c3_older;

    task automatic model_reset();
        model_acc1 = 0; model_acc2 = 0; model_acc3 = 0;
        model_c2_old = 0; model_c3_old = 0; model_c3_older = 0;
    endtask

    function automatic int model_step(input longint increment);
        int c1, c2, c3, out;
        model_acc1 += increment;
        c1 = int'(model_acc1 / MODULUS);
        model_acc1 %= MODULUS;
        model_acc2 += model_acc1;
        c2 = int'(model_acc2 / MODULUS);
        model_acc2 %= MODULUS;
        model_acc3 += model_acc2;
        c3 = int'(model_acc3 / MODULUS);
        model_acc3 %= MODULUS;
        out = c1 + (c2 - model_c2_old) + (c3 - 2 * model_c3_old + model_c3_older);
        model_c2_old = c2;
        model_c3_older = model_c3_old;
        model_c3_old = c3;
        return out;
    endfunction

    // Long run at one frac: range, p, model and mean
    task automatic run_frac(input logic [4:0] ratio, input logic [WIDTH-1:0] value);
        longint sum_y = 0;
        longint error_scaled;
        int     out_of_range = 0;
        int     p_wrong = 0;
        int     model_wrong = 0;
        int     y_min = 99, y_max = -99;
        int     expected;
        string  label;

        restart(ratio, value);
        model_reset();
        for (int n = 0; n < RUN_CYCLES; n++) begin
            @(posedge div);
            #1;
            expected = model_step(longint'(value));
            sum_y += y;
            if (y < y_min) y_min = y;
            if (y > y_max) y_max = y;
            if (y < -3 || y > 4) out_of_range++;
            if (p !== 5'(int'(ratio) + int'(y))) p_wrong++;
            if (int'(y) != expected) model_wrong++;
        end

        // The sum of y telescopes to (N*frac - acc1)/2^24 + c2[N] + c3[N] - c3[N-1],
        // so 2^24*sum - N*frac lies in (-2*2^24, 2*2^24] and the mean is within 2/N.
        error_scaled = sum_y * MODULUS - longint'(RUN_CYCLES) * longint'(value);
        label = $sformatf("frac=%0d", value);
        report({"range ", label}, out_of_range == 0,
               $sformatf("y in [%0d, %0d]", y_min, y_max));
        report({"p ", label}, p_wrong == 0, $sformatf("%0d cycles wrong", p_wrong));
        report({"model ", label}, model_wrong == 0, $sformatf("%0d cycles differ", model_wrong));
        report({"mean ", label},
               error_scaled > -2 * MODULUS && error_scaled <= 2 * MODULUS,
               $sformatf("sum(y)=%0d over %0d cycles, mean error %.3e (bound 2/N = %.3e)",
                         sum_y, RUN_CYCLES,
                         real'(error_scaled) / real'(MODULUS) / RUN_CYCLES,
                         2.0 / RUN_CYCLES));
    endtask

    // Recorded y sequence
    task automatic record(input string path, input int cycles,
                          input logic [4:0] ratio, input logic [WIDTH-1:0] value);
        int file;
        file = $fopen(path, "a");
        if (file == 0) begin
            $display("FAIL cannot open %s", path);
            $fatal(1);
        end
        fractional = 1'b1;
        restart(ratio, value);
        for (int n = 0; n < cycles; n++) begin
            @(posedge div);
            #1;
            $fdisplay(file, "%0d", y);
        end
        $fclose(file);
    endtask

    string y_file;
    int    record_cycles;
    int    record_int;
    int    record_frac;
    int    wrong;
    real   synthesized_hz;

    initial begin
        if ($value$plusargs("y_file=%s", y_file)) begin
            if (!$value$plusargs("cycles=%d", record_cycles)) record_cycles = 4096;
            if (!$value$plusargs("int_ratio=%d", record_int)) record_int = 17;
            if (!$value$plusargs("frac=%d", record_frac)) record_frac = 11937634;
            record(y_file, record_cycles, 5'(record_int), WIDTH'(record_frac));
            $finish;
        end

        // outputs during reset
        #1;
        reset_n = 1'b0;
        #2;
        report("reset value", y === 4'sd0 && p === 5'd17, $sformatf("y=%0d p=%0d", y, p));

        // integer ratio through the fractional path
        restart(5'd17, '0);
        wrong = 0;
        for (int n = 0; n < 1000; n++) begin
            @(posedge div);
            #1;
            if (y !== 4'sd0 || p !== 5'd17) wrong++;
        end
        report("frac=0 int=17", wrong == 0, $sformatf("%0d of 1000 cycles not y=0 p=17", wrong));

        // integer mode ignores frac
        restart(5'd18, 24'd11937634);
        fractional = 1'b0;
        wrong = 0;
        for (int n = 0; n < 1000; n++) begin
            @(posedge div);
            #1;
            if (y !== 4'sd0 || p !== 5'd18) wrong++;
        end
        report("integer mode", wrong == 0, $sformatf("%0d of 1000 cycles not y=0 p=18", wrong));
        fractional = 1'b1;

        // fractional sweep
        run_frac(5'd17, 24'd0);
        run_frac(5'd17, 24'd1);
        run_frac(5'd17, 24'd8388608);
        run_frac(5'd17, 24'd16777215);
        run_frac(5'd17, 24'd11937634);
        run_frac(5'd17, 24'd11937083);
        run_frac(5'd18, 24'd1290555);
        run_frac(5'd17, 24'd5592405);

        // asynchronous reset in mid-cycle
        @(posedge div);
        #2;
        reset_n = 1'b0;
        #1;
        report("async reset", y === 4'sd0 && p === 5'd17, $sformatf("y=%0d p=%0d", y, p));
        #1;
        reset_n = 1'b1;

        // loop-bench channel
        synthesized_hz = REFERENCE_HZ * (17.0 + 11937634.0 / real'(MODULUS));
        report("channel 1842", synthesized_hz > 1842.0e6 - 3.1 && synthesized_hz < 1842.0e6 + 3.1,
               $sformatf("104 MHz x (17 + 11937634/2^24) = %.4f Hz, error %.4f Hz",
                         synthesized_hz, synthesized_hz - 1842.0e6));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1);
        $finish;
    end

endmodule
