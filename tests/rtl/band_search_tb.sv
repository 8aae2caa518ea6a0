// Self-checking testbench for lifsynth_band_search
`timescale 1ns / 1ps

module band_search_tb;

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

    logic        clk = 1'b0;
    logic        rst_n;
    logic        begin_search = 1'b0;
    logic        count_valid = 1'b0;
    logic [10:0] count = '0;
    logic [18:0] target = '0;
    logic [3:0]  trial_band, chosen_band;
    logic        last_trial, done;
    logic [10:0] chosen_count;

    lifsynth_band_search #(.COUNT_BITS(11), .TARGET_FRACTION(8)) dut (
        .clk(clk), .rst_n(rst_n), .begin_search(begin_search), .count_valid(count_valid),
        .count(count), .target(target), .trial_band(trial_band), .last_trial(last_trial),
        .done(done), .chosen_band(chosen_band), .chosen_count(chosen_count)
    );

    always #5 clk = ~clk;

    // counts of each band at v_mid
    int table_count [16];
    int tried [4];

    task automatic uniform_table(input int first, input int step);
        for (int b = 0; b < 16; b++) table_count[b] = first + step * b;
    endtask

    // Step grows with frequency, 4 to 6 counts (8 to 12 MHz), as in the VCO bench.
    task automatic vco_table();
        int value;
        value = 869;
        for (int b = 0; b < 16; b++) begin
            table_count[b] = value;
            value += 4 + (b * 2) / 15 + (b % 3 == 0 ? 1 : 0);
        end
    endtask

    // search with target in Q.8; returns the chosen band
    task automatic search(input int target_q8, output int band, output int band_count);
        @(negedge clk);
        target = 19'(target_q8);
        begin_search = 1'b1;
        @(negedge clk);
        begin_search = 1'b0;
        for (int t = 0; t < 4; t++) begin
            repeat (3) @(negedge clk);
            tried[t] = int'(trial_band);
            count = 11'(table_count[trial_band]);
            count_valid = 1'b1;
            @(negedge clk);
            count_valid = 1'b0;
        end
        for (int n = 0; n < 10 && !done; n++) @(negedge clk);
        band = done ? int'(chosen_band) : -1;
        band_count = int'(chosen_count);
    endtask

    // nearest band over the whole table
    function automatic int nearest(input int target_q8);
        int best, distance, best_distance;
        best = 0;
        best_distance = 1 << 30;
        for (int b = 0; b < 16; b++) begin
            distance = table_count[b] * 256 - target_q8;
            if (distance < 0) distance = -distance;
            if (distance < best_distance) begin
                best = b;
                best_distance = distance;
            end
        end
        return best;
    endfunction

    task automatic case_band(input string name, input int target_q8, input int expected);
        int band, band_count;
        search(target_q8, band, band_count);
        report(name, band == expected && band_count == table_count[expected],
               $sformatf("target %.3f, trials %0d %0d %0d %0d, search result %0d, chose %0d (count %0d), expected %0d",
                         real'(target_q8) / 256.0, tried[0], tried[1], tried[2], tried[3],
                         dut.result, band, band_count, expected));
    endtask

    initial begin
        int band, band_count, wrong, step;
        rst_n = 1'b0;
        #12;
        rst_n = 1'b1;

        // Uniform table of 5 counts a band (10 MHz). 0.95 of a step above
        // band 6 is band 7, which a plain binary search misses.
        uniform_table(880, 5);
        step = 5 * 256;
        case_band("0.95 step above band 6", table_count[6] * 256 + (95 * step) / 100, 7);
        case_band("0.95 step below band 7", table_count[7] * 256 - (95 * step) / 100, 6);
        case_band("0.95 step above band 11", table_count[11] * 256 + (95 * step) / 100, 12);
        case_band("0.95 step below band 3", table_count[3] * 256 - (95 * step) / 100, 2);
        case_band("exact band 9", table_count[9] * 256, 9);
        case_band("midway 4 and 5, to the lower", table_count[4] * 256 + step / 2, 4);
        case_band("just over midway 4 and 5", table_count[4] * 256 + step / 2 + 1, 5);
        case_band("above band 15", table_count[15] * 256 + 3 * step, 15);
        case_band("0.3 step above band 0", table_count[0] * 256 + (30 * step) / 100, 0);
        case_band("0.7 step above band 0", table_count[0] * 256 + (70 * step) / 100, 1);
        case_band("below band 0", table_count[0] * 256 - 4 * step, 0);
        case_band("between 14 and 15, nearer 14", table_count[14] * 256 + (40 * step) / 100, 14);
        case_band("between 14 and 15, nearer 15", table_count[14] * 256 + (60 * step) / 100, 15);

        // every trial count is kept
        search(table_count[10] * 256 + 100, band, band_count);
        wrong = 0;
        for (int t = 0; t < 4; t++)
            if (dut.trial_count[t] != 11'(table_count[tried[t]]) || dut.trial_bands[t] != 4'(tried[t]))
                wrong++;
        report("trial counts kept", wrong == 0 && tried[0] == 8 && tried[1] == 12 && tried[2] == 10
               && tried[3] == 11, $sformatf("trials %0d %0d %0d %0d, %0d stored wrongly",
                                          tried[0], tried[1], tried[2], tried[3], wrong));

        // every DCS-1800 channel against a VCO-like table: target 52*N
        vco_table();
        wrong = 0;
        for (int channel = 0; channel < 376; channel++) begin
            real megahertz;
            int  target_q8;
            megahertz = 1805.0 + 0.2 * real'(channel);
            target_q8 = int'($floor(52.0 * megahertz / 104.0 * 256.0));
            search(target_q8, band, band_count);
            if (band != nearest(target_q8)) begin
                if (wrong < 5)
                    $display("channel %.1f MHz: chose %0d, nearest %0d", megahertz, band,
                             nearest(target_q8));
                wrong++;
            end
        end
        report("376 channels choose the nearest band", wrong == 0,
               $sformatf("%0d channels wrong", wrong));

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
