// Binary search for the VCO band, with a nearest-band choice at the end.
// Each trial band is counted at v_mid and kept, and a count at or below the
// target keeps the trial bit. After four trials the result r is the highest
// band whose count is not above the target, and r + 1 (the lowest band above
// it) was counted too, so we pick whichever of the two lies nearer.

`timescale 1ns / 1ps

module lifsynth_band_search #(
    parameter int unsigned COUNT_BITS = 11,
    parameter int unsigned TARGET_FRACTION = 8
) (
    input  logic                                  clk,
    input  logic                                  rst_n,
    input  logic                                  begin_search,
    input  logic                                  count_valid,
    input  logic [COUNT_BITS-1:0]                 count,
    input  logic [COUNT_BITS+TARGET_FRACTION-1:0] target,
    output logic [3:0]                            trial_band,
    output logic                                  last_trial,
    output logic                                  done,
    output logic [3:0]                            chosen_band,
    output logic [COUNT_BITS-1:0]                 chosen_count
);

    localparam int unsigned TARGET_BITS = COUNT_BITS + TARGET_FRACTION;
    localparam int unsigned SUM_BITS = TARGET_BITS + 3;

    logic [COUNT_BITS-1:0] trial_count [4];
    logic [3:0]            trial_bands [4];
    logic [3:0]            result;
    logic [1:0]            trial;
    logic                  searching, finishing;

    logic [TARGET_BITS-1:0] count_scaled;
    logic                   keep_bit;
    logic [3:0]             result_next;

    assign last_trial   = searching && (trial == 2'd3);
    assign count_scaled = {count, TARGET_FRACTION'(0)};
    assign keep_bit     = count_scaled <= target;
    assign result_next  = keep_bit ? trial_band : result;

    // brackets of the final result
    logic [3:0]                   upper_band;
    logic signed [COUNT_BITS+1:0] lower_value, upper_value;
    logic signed [SUM_BITS-1:0]   bracket_sum, target_twice;
    logic                         take_lower;

    assign upper_band = result + 1'b1;

    always_comb begin
        lower_value = '0;
        upper_value = '0;
        for (int i = 0; i < 4; i++) begin
            if (trial_bands[i] == result) lower_value = (COUNT_BITS+2)'(trial_count[i]);
            if (trial_bands[i] == upper_band) upper_value = (COUNT_BITS+2)'(trial_count[i]);
        end

        // Band 0 is never a trial. When every trial lay above the target the
        // last two trials were bands 1 and 2, and band 0 is taken one step
        // below band 1.
        if (result == 4'd0)
            lower_value = 2 * (COUNT_BITS+2)'(trial_count[3]) - (COUNT_BITS+2)'(trial_count[2]);
    end

    assign bracket_sum  = SUM_BITS'(lower_value + upper_value) <<< TARGET_FRACTION;
    assign target_twice = SUM_BITS'({1'b0, target, 1'b0});
    assign take_lower   = (result == 4'd15) || (target_twice <= bracket_sum);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < 4; i++) begin
                trial_count[i] <= '0;
                trial_bands[i] <= '0;
            end
            result       <= '0;
            trial        <= '0;
            trial_band   <= 4'd8;
            searching    <= 1'b0;
            finishing    <= 1'b0;
            done         <= 1'b0;
            chosen_band  <= 4'd8;
            chosen_count <= '0;
        end else if (begin_search) begin
            result     <= '0;
            trial      <= '0;
            trial_band <= 4'd8;
            searching  <= 1'b1;
            finishing  <= 1'b0;
            done       <= 1'b0;
        end else if (searching && count_valid) begin
            trial_count[trial] <= count;
            trial_bands[trial] <= trial_band;
            result <= result_next;
            if (trial == 2'd3) begin
                searching <= 1'b0;
                finishing <= 1'b1;
            end else begin
                trial      <= trial + 1'b1;
                trial_band <= result_next | (4'd4 >> trial);
            end
        end else if (finishing) begin
            finishing <= 1'b0;
            done      <= 1'b1;
            if (take_lower) begin
                chosen_band  <= result;
                chosen_count <= (lower_value < 0) ? '0 : COUNT_BITS'(lower_value);
            end else begin
                chosen_band  <= upper_band;
                chosen_count <= COUNT_BITS'(upper_value);
            end
            trial_band <= take_lower ? result : upper_band;
        end
    end

endmodule
