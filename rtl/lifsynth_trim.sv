// Pump-current trim from the measured VCO gain, and its rescaling on a hop.
// A calibration sets level = 32*log2(target/(high - low)), the pump current in
// steps of 2^(1/32) from code 32, and keeps it unrounded with log2 of the ratio
// it was measured at. A hop recomputes the level from those two alone, level +
// 96*log2(N_cal/N_new), which is Icp*(f_cal/f_new)^3, so repeated hops never
// accumulate rounding. Prepare takes the logs of the target and of the ratio
// ahead, while the Kv windows run.

`timescale 1ns / 1ps

module lifsynth_trim #(
    parameter int unsigned COUNT_BITS = 11,
    parameter int unsigned RATIO_BITS = 29,
    // nominal high - low count in Q.4 (65 MHz/V over 0.6 V, 5 us at ratio 8)
    parameter int unsigned KV_TARGET = 390
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  clear,
    input  logic                  prepare,
    input  logic                  calibrate,
    input  logic                  hop,
    input  logic [COUNT_BITS-1:0] count_low,
    input  logic [COUNT_BITS-1:0] count_high,
    input  logic [RATIO_BITS-1:0] ratio,
    output logic                  done,
    output logic                  fail,
    output logic                  valid,
    output logic [5:0]            code,
    output logic signed [27:0]    level
);

    localparam int unsigned FRACTION = 16;
    localparam int unsigned LOG_BITS = FRACTION + 5;
    localparam int unsigned LEVEL_BITS = 28;

    typedef enum logic [2:0] {
        IDLE, LOG_TARGET, LOG_RATIO_PREPARE, LOG_COUNT, LOG_RATIO_HOP
    } state_t;

    state_t                state;
    logic                  log_start, log_done;
    logic [RATIO_BITS-1:0] log_input;
    logic [LOG_BITS-1:0]   log_result, target_log, ratio_log_prepared;

    logic signed [LEVEL_BITS-1:0] level_cal;
    logic [LOG_BITS-1:0]          ratio_log_cal;

    lifsynth_log2 #(.INPUT_BITS(RATIO_BITS), .RESULT_FRACTION(FRACTION)) log_unit (
        .clk(clk), .rst_n(rst_n), .start(log_start), .x(log_input),
        .done(log_done), .result(log_result)
    );

    // A done in the cycle that starts the unit belongs to an abandoned command.
    logic result_ready;
    assign result_ready = log_done && !log_start;

    // operands
    logic [COUNT_BITS-1:0] count_span;
    assign count_span = count_high - count_low;

    logic signed [LEVEL_BITS-1:0] level_new_cal, level_new_hop, ratio_step;
    assign level_new_cal = (LEVEL_BITS'($signed({1'b0, target_log})) -
                            LEVEL_BITS'($signed({1'b0, log_result}))) <<< 5;
    assign ratio_step    = LEVEL_BITS'($signed({1'b0, ratio_log_cal})) -
                           LEVEL_BITS'($signed({1'b0, log_result}));
    assign level_new_hop = level_cal + (ratio_step <<< 6) + (ratio_step <<< 5);

    // code = 32 + round(level), held to 0..63
    function automatic logic [5:0] to_code(input logic signed [LEVEL_BITS-1:0] value);
        logic signed [LEVEL_BITS-1:0] steps;
        steps = (value + (LEVEL_BITS'(1) <<< (FRACTION - 1))) >>> FRACTION;
        steps = steps + LEVEL_BITS'(32);
        if (steps < 0) to_code = 6'd0;
        else if (steps > 63) to_code = 6'd63;
        else to_code = 6'(steps);
    endfunction

    always_comb begin
        log_input = ratio;
        case (state)
            LOG_COUNT:  log_input = RATIO_BITS'({count_span, 4'b0000});
            LOG_TARGET: log_input = RATIO_BITS'(KV_TARGET);
            default:    log_input = ratio;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= IDLE;
            log_start          <= 1'b0;
            target_log         <= '0;
            ratio_log_prepared <= '0;
            level_cal          <= '0;
            ratio_log_cal      <= '0;
            done               <= 1'b0;
            fail               <= 1'b0;
            valid              <= 1'b0;
            code               <= 6'd32;
            level              <= '0;
        end else begin
            log_start <= 1'b0;
            done      <= 1'b0;

            // a new command abandons any result still being worked out
            if (clear) begin
                state <= IDLE;
                valid <= 1'b0;
                fail  <= 1'b0;
            end else if (prepare) begin
                state     <= LOG_TARGET;
                log_start <= 1'b1;
            end else if (calibrate) begin
                valid <= 1'b0;
                if (count_high <= count_low) begin
                    // no gain, or the wrong sign: never close on it
                    fail  <= 1'b1;
                    done  <= 1'b1;
                    state <= IDLE;
                end else begin
                    fail      <= 1'b0;
                    state     <= LOG_COUNT;
                    log_start <= 1'b1;
                end
            end else if (hop) begin
                state     <= LOG_RATIO_HOP;
                log_start <= 1'b1;
            end else begin
                case (state)
                    LOG_TARGET: if (result_ready) begin
                        target_log <= log_result;
                        state      <= LOG_RATIO_PREPARE;
                        log_start  <= 1'b1;
                    end

                    LOG_RATIO_PREPARE: if (result_ready) begin
                        ratio_log_prepared <= log_result;
                        done               <= 1'b1;
                        state              <= IDLE;
                    end

                    LOG_COUNT: if (result_ready) begin
                        level_cal     <= level_new_cal;
                        ratio_log_cal <= ratio_log_prepared;
                        level         <= level_new_cal;
                        code          <= to_code(level_new_cal);
                        valid         <= 1'b1;
                        done          <= 1'b1;
                        state         <= IDLE;
                    end

                    LOG_RATIO_HOP: if (result_ready) begin
                        level <= level_new_hop;
                        code  <= to_code(level_new_hop);
                        done  <= 1'b1;
                        state <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
