// Behavioural divider and modulator for the settling run. d_osc toggles osc once
// a VCO cycle, and a period ends on the toggle that completes its count, so
// every div edge sits on the oscillator's interpolated phase crossing. The
// count of a period is the modulator output loaded at the edge that starts it,
// as the transistor divider loads p from its register (latency 0), and the
// modulator itself is clocked by div.

`timescale 1ns / 1ps

module lifsynth_divider_cosim #(
    parameter int unsigned INT_RATIO = 17,
    parameter int unsigned FRAC = 11937634
) (
    input  logic [1:0] control,
    output logic [5:0] state
);

    // d_cosim drives the first listed node into the highest bit
    logic osc, reset_n;
    assign osc     = control[1];
    assign reset_n = control[0];

    logic [4:0] mash_p;
    logic [4:0] ratio;
    logic [4:0] remaining;
    logic       div;

    assign state = {div, ratio};

    /* verilator lint_off PINCONNECTEMPTY */
    lifsynth_mash #(.WIDTH(24), .RESET_RATIO(5'(INT_RATIO))) mash (
        .div(div),
        .reset_n(reset_n),
        .fractional(1'b1),
        .int_ratio(5'(INT_RATIO)),
        .frac(24'(FRAC)),
        .y(),
        .p(mash_p)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // one VCO cycle per osc toggle; div stays high for two of them
    always_ff @(posedge osc or negedge osc or negedge reset_n) begin
        if (!reset_n) begin
            remaining <= 5'(INT_RATIO);
            ratio     <= 5'(INT_RATIO);
            div       <= 1'b0;
        end else if (remaining == 5'd1) begin
            remaining <= mash_p;
            ratio     <= mash_p;
            div       <= 1'b1;
        end else begin
            remaining <= remaining - 5'd1;
            if (remaining == ratio - 5'd1)
                div <= 1'b0;
        end
    end

endmodule
