// Self-checking testbench for lifsynth_log2 and lifsynth_trim
`timescale 1ns / 1ps

module trim_tb;

    localparam real KV_TARGET = 24.375;
    localparam real TWO_TO_24 = 16777216.0;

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

    function automatic real log2_real(input real value);
        return $ln(value) / $ln(2.0);
    endfunction

    logic clk = 1'b0;
    logic rst_n;
    always #5 clk = ~clk;

    // log2 unit
    logic        log_start = 1'b0;
    logic [28:0] log_x = '0;
    logic        log_done;
    logic [20:0] log_result;

    lifsynth_log2 #(.INPUT_BITS(29), .RESULT_FRACTION(16)) log_unit (
        .clk(clk), .rst_n(rst_n), .start(log_start), .x(log_x), .done(log_done), .result(log_result)
    );

    task automatic run_log(input logic [28:0] value, output real result);
        @(negedge clk);
        log_x = value;
        log_start = 1'b1;
        @(negedge clk);
        log_start = 1'b0;
        for (int n = 0; n < 40 && !log_done; n++) @(negedge clk);
        result = log_done ? real'(log_result) / 65536.0 : -1.0;
    endtask

    // trim
    logic        clear = 1'b0;
    logic        prepare = 1'b0;
    logic        calibrate = 1'b0;
    logic        hop = 1'b0;
    logic [10:0] count_low = '0, count_high = '0;
    logic [28:0] ratio = '0;
    logic        done, fail, valid;
    logic [5:0]  code;
    logic signed [27:0] level;

    lifsynth_trim #(.COUNT_BITS(11), .RATIO_BITS(29)) dut (
        .clk(clk), .rst_n(rst_n), .clear(clear), .prepare(prepare), .calibrate(calibrate), .hop(hop),
        .count_low(count_low), .count_high(count_high), .ratio(ratio),
        .done(done), .fail(fail), .valid(valid), .code(code), .level(level)
    );

    function automatic logic [28:0] ratio_of(input real megahertz);
        return 29'($rtoi($floor(megahertz / 104.0 * TWO_TO_24 + 0.5)));
    endfunction

    function automatic real ratio_value(input logic [28:0] fixed);
        return real'(fixed) / TWO_TO_24;
    endfunction

    task automatic wait_done();
        for (int n = 0; n < 200 && !done; n++) @(negedge clk);
    endtask

    task automatic run_calibrate(input int low, input int high, input real megahertz);
        @(negedge clk);
        ratio = ratio_of(megahertz);
        prepare = 1'b1;
        @(negedge clk);
        prepare = 1'b0;
        wait_done();
        @(negedge clk);
        count_low = 11'(low);
        count_high = 11'(high);
        calibrate = 1'b1;
        @(negedge clk);
        calibrate = 1'b0;
        wait_done();
    endtask

    task automatic run_hop(input real megahertz);
        @(negedge clk);
        ratio = ratio_of(megahertz);
        hop = 1'b1;
        @(negedge clk);
        hop = 1'b0;
        wait_done();
    endtask

    // expected code, and whether the exact level sits too near a rounding
    // boundary to demand one answer
    function automatic int code_of(input real steps);
        int value;
        value = 32 + int'($floor(steps + 0.5));
        if (value < 0) value = 0;
        if (value > 63) value = 63;
        return value;
    endfunction

    function automatic bit code_ok(input int got, input real steps);
        real fraction;
        fraction = steps - $floor(steps);
        if (fraction > 0.49 && fraction < 0.51)
            return got == code_of(steps) || got == code_of(steps - 0.02) || got == code_of(steps + 0.02);
        return got == code_of(steps);
    endfunction

    real level_real;
    assign level_real = real'(level) / 65536.0;

    task automatic check_calibrate(input string name, input int low, input int high,
                                   input real megahertz);
        real steps;
        run_calibrate(low, high, megahertz);
        steps = 32.0 * log2_real(KV_TARGET / real'(high - low));
        report(name, done && !fail && valid && code_ok(code, steps)
               && level_real - steps < 0.002 && steps - level_real < 0.002,
               $sformatf("counts %0d to %0d: level %.4f (exact %.4f), code %0d", low, high,
                         level_real, steps, code));
    endtask

    initial begin
        real result, error, worst, steps, start_level, cal_steps;
        int  start_code, code_a, code_b, wrong, up_code, down_code;
        logic [28:0] value;
        int  seed;

        rst_n = 1'b0;
        #12;
        rst_n = 1'b1;

        // log2 against $ln
        worst = 0.0;
        seed = 11;
        for (int n = 0; n < 300; n++) begin
            case (n)
                0: value = 29'd1;
                1: value = 29'd2;
                2: value = 29'd3;
                3: value = 29'd384;
                4: value = 29'h1FFFFFFF;
                5: value = 29'h10000000;
                6: value = ratio_of(1842.0);
                default: value = 29'($urandom(seed)) >> ($urandom(seed) % 29);
            endcase
            seed++;
            if (value == 0) value = 29'd5;
            run_log(value, result);
            error = result - log2_real(real'(value));
            if (error < 0.0) error = -error;
            if (error > worst) worst = error;
        end
        report("log2 accuracy", worst < 3.0e-5, $sformatf("worst error %.2e over 300 inputs", worst));
        run_log(29'd0, result);
        report("log2 of zero", result == 0.0, $sformatf("result %.4f", result));

        // cold trim against the exact level
        check_calibrate("nominal span", 1130, 1154, 1842.0);
        check_calibrate("wide span", 1130, 1160, 1842.0);
        check_calibrate("narrow span", 1140, 1159, 1842.0);
        check_calibrate("low counts", 400, 425, 1842.0);

        // unequal spans, both orders: the larger Kv gets the smaller current
        run_calibrate(1100, 1124, 1842.0);
        code_a = int'(code);
        run_calibrate(1100, 1148, 1842.0);
        code_b = int'(code);
        report("larger span, lower code", code_a > code_b && code_a - code_b == 32,
               $sformatf("span 24 gives %0d, span 48 gives %0d", code_a, code_b));
        run_calibrate(1100, 1148, 1842.0);
        code_b = int'(code);
        run_calibrate(1100, 1124, 1842.0);
        code_a = int'(code);
        report("smaller span, higher code", code_a > code_b && code_a - code_b == 32,
               $sformatf("span 48 gives %0d, span 24 gives %0d", code_b, code_a));

        // counts in the wrong order never give a trim
        run_calibrate(1154, 1130, 1842.0);
        report("falling counts fail", done && fail && !valid, $sformatf("fail %b valid %b", fail, valid));
        run_calibrate(1130, 1130, 1842.0);
        report("equal counts fail", done && fail && !valid, $sformatf("fail %b valid %b", fail, valid));

        // ends of the code range
        run_calibrate(1000, 1002, 1842.0);
        report("span 2 clamps at 63", !fail && code == 6'd63, $sformatf("code %0d", code));
        run_calibrate(100, 1600, 1842.0);
        report("span 1500 clamps at 0", !fail && code == 6'd0, $sformatf("code %0d", code));

        // hop direction from 1842.0 MHz with a span of 26 counts
        run_calibrate(1130, 1156, 1842.0);
        start_code = int'(code);
        start_level = level_real;
        run_hop(1879.8);
        steps = start_level + 96.0 * log2_real(ratio_value(ratio_of(1842.0)) / ratio_value(ratio_of(1879.8)));
        up_code = int'(code);
        report("hop up lowers Icp", up_code < start_code && code_ok(up_code, steps)
               && level_real - steps < 0.005 && steps - level_real < 0.005,
               $sformatf("1842.0 to 1879.8 MHz: code %0d to %0d, level %.4f (exact %.4f)",
                         start_code, up_code, level_real, steps));
        run_hop(1805.2);
        steps = start_level + 96.0 * log2_real(ratio_value(ratio_of(1842.0)) / ratio_value(ratio_of(1805.2)));
        down_code = int'(code);
        report("hop down raises Icp", down_code > start_code && code_ok(down_code, steps),
               $sformatf("1842.0 to 1805.2 MHz: code %0d to %0d, level %.4f (exact %.4f)",
                         start_code, down_code, level_real, steps));
        run_hop(1842.0);
        report("hop back to the measured channel", code == 6'(start_code)
               && level_real == start_level, $sformatf("code %0d, level %.5f", code, level_real));

        // Scan up in single channels, then one hop back (a trim that starts
        // each hop from the last rounded code would end about 3 steps high).
        run_calibrate(1130, 1156, 1805.2);
        start_code = int'(code);
        cal_steps = level_real;
        wrong = 0;
        for (int channel = 1; channel <= 200; channel++) begin
            real megahertz;
            megahertz = 1805.2 + 0.2 * real'(channel);
            run_hop(megahertz);
            steps = cal_steps + 96.0 * log2_real(ratio_value(ratio_of(1805.2)) / ratio_value(ratio_of(megahertz)));
            if (!code_ok(int'(code), steps)) wrong++;
        end
        report("scan of 200 channels", wrong == 0,
               $sformatf("%0d codes off, last code %0d at 1845.2 MHz", wrong, code));
        run_hop(1805.2);
        report("hop back after the scan", int'(code) - start_code <= 1 && start_code - int'(code) <= 1,
               $sformatf("code %0d, started at %0d", code, start_code));

        // five full-band hops back and forth
        wrong = 0;
        for (int n = 0; n < 5; n++) begin
            run_hop(1879.8);
            if (int'(code) != code_of(cal_steps + 96.0 * log2_real(1805.2 / 1879.8))) wrong++;
            run_hop(1805.2);
            if (int'(code) != start_code) wrong++;
        end
        report("five full-band hops", wrong == 0, $sformatf("%0d codes off", wrong));

        // clear drops the measurement
        @(negedge clk);
        clear = 1'b1;
        @(negedge clk);
        clear = 1'b0;
        report("clear", !valid, $sformatf("valid %b", valid));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
