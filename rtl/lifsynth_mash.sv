// MASH 1-1-1 sigma-delta modulator for the fractional divide ratio.
// Three 24-bit accumulators are cascaded, each one integrating the residue of
// the one before, and their carries are recombined through first and second
// differences into y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, which spans -3..+4
// and averages to frac / 2^24. The divide ratio p = int_ratio + y is held in a
// register clocked by div, so it changes only just after the div rising edge.

`timescale 1ns / 1ps

module lifsynth_mash #(
    parameter int unsigned WIDTH = 24,
    parameter logic [4:0] RESET_RATIO = 5'd17
) (
    input  logic                    div,
    input  logic                    reset_n,
    input  logic                    fractional,
    input  logic [4:0]              int_ratio,
    input  logic [WIDTH-1:0]        frac,
    output logic signed [3:0]       y,
    output logic [4:0]              p
);

    logic [WIDTH-1:0] accumulator1, accumulator2, accumulator3;
    logic             carry2_delayed, carry3_delayed, carry3_delayed2;

    logic [WIDTH:0]   sum1, sum2, sum3;
    logic             carry1, carry2, carry3;
    logic signed [3:0] y_next;

    // accumulator cascade
    assign sum1   = {1'b0, accumulator1} + {1'b0, frac};
    assign sum2   = {1'b0, accumulator2} + {1'b0, sum1[WIDTH-1:0]};
    assign sum3   = {1'b0, accumulator3} + {1'b0, sum2[WIDTH-1:0]};
    assign carry1 = sum1[WIDTH];
    assign carry2 = sum2[WIDTH];
    assign carry3 = sum3[WIDTH];

    // noise cancellation
    assign y_next = $signed({3'b000, carry1})
                  + $signed({3'b000, carry2}) - $signed({3'b000, carry2_delayed})
                  + $signed({3'b000, carry3}) - $signed({2'b00, carry3_delayed, 1'b0})
                  + $signed({3'b000, carry3_delayed2});

    // In integer mode the state is cleared every cycle, so a later switch to
    // fractional mode starts from the same state as a reset.
    always_ff @(posedge div or negedge reset_n) begin
        if (!reset_n) begin
            accumulator1    <= '0;
            accumulator2    <= '0;
            accumulator3    <= '0;
            carry2_delayed  <= 1'b0;
            carry3_delayed  <= 1'b0;
            carry3_delayed2 <= 1'b0;
            y               <= 4'sd0;
            p               <= RESET_RATIO;
        end else if (!fractional) begin
            accumulator1    <= '0;
            accumulator2    <= '0;
            accumulator3    <= '0;
            carry2_delayed  <= 1'b0;
            carry3_delayed  <= 1'b0;
            carry3_delayed2 <= 1'b0;
            y               <= 4'sd0;
            p               <= int_ratio;
        end else begin
            accumulator1    <= sum1[WIDTH-1:0];
            accumulator2    <= sum2[WIDTH-1:0];
            accumulator3    <= sum3[WIDTH-1:0];
            carry2_delayed  <= carry2;
            carry3_delayed  <= carry3;
            carry3_delayed2 <= carry3_delayed;
            y               <= y_next;
            p               <= int_ratio + {y_next[3], y_next};
        end
    end

endmodule
