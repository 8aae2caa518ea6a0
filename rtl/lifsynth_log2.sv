// Base-2 logarithm of an unsigned integer by multiplicative normalisation.
// The input is normalised to a mantissa m in [1, 2). Step k then multiplies
// m by (1 + 2^-k), a shift and an add, whenever the product stays below 2,
// and adds log2(1 + 2^-k) to a sum. Once m has been pushed up to just under
// 2, log2(x) = exponent + 1 - sum. One step a clock, so a result takes
// STEPS + 2 cycles after start and is good to about 1e-5.

`timescale 1ns / 1ps

module lifsynth_log2 #(
    parameter int unsigned INPUT_BITS = 29,
    parameter int unsigned RESULT_FRACTION = 16
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic [INPUT_BITS-1:0] x,
    output logic                  done,
    output logic [RESULT_FRACTION+4:0] result
);

    localparam int unsigned STEPS = 20;
    localparam int unsigned MANTISSA_FRACTION = 22;
    localparam int unsigned SUM_FRACTION = 24;
    localparam int unsigned EXPONENT_BITS = $clog2(INPUT_BITS);

    // log2(1 + 2^-k) in Q0.24, k = 1 to 20
    function automatic logic [SUM_FRACTION-1:0] step_log(input logic [4:0] k);
        case (k)
            5'd1:    step_log = 24'd9814042;
            5'd2:    step_log = 24'd5401057;
            5'd3:    step_log = 24'd2850868;
            5'd4:    step_log = 24'd1467383;
            5'd5:    step_log = 24'd744810;
            5'd6:    step_log = 24'd375270;
            5'd7:    step_log = 24'd188362;
            5'd8:    step_log = 24'd94364;
            5'd9:    step_log = 24'd47228;
            5'd10:   step_log = 24'd23626;
            5'd11:   step_log = 24'd11816;
            5'd12:   step_log = 24'd5909;
            5'd13:   step_log = 24'd2954;
            5'd14:   step_log = 24'd1477;
            5'd15:   step_log = 24'd739;
            5'd16:   step_log = 24'd369;
            5'd17:   step_log = 24'd185;
            5'd18:   step_log = 24'd92;
            5'd19:   step_log = 24'd46;
            5'd20:   step_log = 24'd23;
            default: step_log = 24'd0;
        endcase
    endfunction

    // leading one
    logic [EXPONENT_BITS-1:0] leading;
    always_comb begin
        leading = '0;
        for (int i = 0; i < INPUT_BITS; i++)
            if (x[i]) leading = EXPONENT_BITS'(i);
    end

    // bits below the mantissa are dropped
    /* verilator lint_off UNUSEDSIGNAL */
    logic [INPUT_BITS-1:0] normalised;
    /* verilator lint_on UNUSEDSIGNAL */
    assign normalised = x << (EXPONENT_BITS'(INPUT_BITS - 1) - leading);

    logic [MANTISSA_FRACTION:0]   mantissa;
    logic [MANTISSA_FRACTION+1:0] product;
    logic [SUM_FRACTION:0]        sum;
    logic [EXPONENT_BITS-1:0]     exponent;
    logic [4:0]                   step;
    logic                         running, finishing, zero;

    assign product = {1'b0, mantissa} + {1'b0, mantissa >> step};

    // exponent + 1 - sum, rounded to the result's fraction
    localparam int unsigned DROP = SUM_FRACTION - RESULT_FRACTION;
    logic signed [SUM_FRACTION+EXPONENT_BITS+2:0] exact;
    logic signed [SUM_FRACTION+EXPONENT_BITS+2:0] rounded;
    assign exact   = $signed({3'b000, exponent + 1'b1, SUM_FRACTION'(0)})
                   - $signed({{(EXPONENT_BITS+2){1'b0}}, sum});
    assign rounded = (exact + $signed((SUM_FRACTION+EXPONENT_BITS+3)'(1) << (DROP - 1))) >>> DROP;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mantissa <= '0;
            sum      <= '0;
            exponent <= '0;
            step     <= '0;
            running   <= 1'b0;
            finishing <= 1'b0;
            zero      <= 1'b0;
            done      <= 1'b0;
            result    <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                mantissa <= normalised[INPUT_BITS-1 -: MANTISSA_FRACTION+1];
                sum      <= '0;
                exponent <= leading;
                step     <= 5'd1;
                running  <= 1'b1;
                zero     <= (x == '0);
            end else if (running) begin
                if (!product[MANTISSA_FRACTION+1]) begin
                    mantissa <= product[MANTISSA_FRACTION:0];
                    sum      <= sum + {1'b0, step_log(step)};
                end
                if (step == 5'(STEPS)) begin
                    running   <= 1'b0;
                    finishing <= 1'b1;
                end
                step <= step + 1'b1;
            end else if (finishing) begin
                finishing <= 1'b0;
                done      <= 1'b1;
                if (zero || rounded < 0) result <= '0;
                else result <= (RESULT_FRACTION+5)'(rounded);
            end
        end
    end

endmodule
