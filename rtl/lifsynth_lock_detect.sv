// Slip and lock detection from the sampled divider count.
// The divider's Gray count reaches us already synchronised on the falling
// reference edge. Every rising edge we take the number of divider cycles
// since the last one (delta, which also feeds the frequency counter), and in
// a locked loop that number is exactly one, so any other value is a change of
// the reference-minus-divider count difference and counts as a slip. The
// integrator's rail flag, already synchronised, counts like a slip in every
// cycle it is high, because a VCO a few MHz short at a rail slips too rarely.

`timescale 1ns / 1ps

module lifsynth_lock_detect #(
    parameter int unsigned WIDTH = 4,
    parameter int unsigned LOCK_CYCLES = 64,
    parameter int unsigned QUIET_CYCLES = 500
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] div_gray,
    input  logic             closed,
    input  logic             rail,
    input  logic             clear,
    input  logic [10:0]      settle,
    output logic [WIDTH-1:0] delta,
    output logic             slip,
    output logic             locked,
    output logic             lost
);

    localparam int unsigned ELAPSED_BITS = 12;
    localparam int unsigned RUN_BITS = 10;

    logic [WIDTH-1:0]        div_count, div_previous;
    logic [ELAPSED_BITS-1:0] elapsed, elapsed_needed;
    logic [RUN_BITS-1:0]     run, run_needed;
    logic                    closed_before, fault, wait_over;

    function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = gray[WIDTH-1];
        for (int i = WIDTH - 2; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
        return value;
    endfunction

    assign div_count = to_binary(div_gray);

    assign delta = div_count - div_previous;
    assign slip  = closed_before && (delta != WIDTH'(1));
    assign fault = slip || (closed_before && rail);

    // Lock needs the settle wait plus LOCK_CYCLES, and no slip in the last
    // QUIET_CYCLES of the wait or since. A shorter wait needs all of it.
    assign elapsed_needed = ELAPSED_BITS'(settle) + ELAPSED_BITS'(LOCK_CYCLES);
    assign run_needed = (settle < 11'(QUIET_CYCLES))
                      ? RUN_BITS'(settle) + RUN_BITS'(LOCK_CYCLES)
                      : RUN_BITS'(QUIET_CYCLES + LOCK_CYCLES);
    assign wait_over = elapsed >= ELAPSED_BITS'(settle);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            div_previous  <= '0;
            closed_before <= 1'b0;
            elapsed       <= '0;
            run           <= '0;
            locked        <= 1'b0;
            lost          <= 1'b0;
        end else begin
            div_previous  <= div_count;
            closed_before <= closed;

            // counters run from loop closure
            if (!closed_before) begin
                elapsed <= '0;
                run     <= '0;
            end else begin
                if (elapsed < elapsed_needed) elapsed <= elapsed + 1'b1;
                if (fault) run <= '0;
                else if (run < run_needed) run <= run + 1'b1;
            end

            if (!closed || !closed_before || fault) locked <= 1'b0;
            else if (elapsed >= elapsed_needed && run >= run_needed) locked <= 1'b1;

            // A loop still slipping or at a rail once the wait is over has
            // lost lock as well, although it never had it.
            if (clear) lost <= 1'b0;
            else if (fault && (locked || wait_over)) lost <= 1'b1;
        end
    end

endmodule
