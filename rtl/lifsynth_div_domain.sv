// Divider-clock side of the control logic: the modulator, the Gray cycle
// counter and the ratio they are given. The ratio arrives from the reference
// domain as quasi-static bits with a toggle. Once the synchronised toggle
// differs from the last one taken, the bits have been stable for at least a
// divider cycle, and they are loaded into local registers in one go.

`timescale 1ns / 1ps

module lifsynth_div_domain #(
    parameter int unsigned GRAY_BITS = 4,
    parameter logic [4:0]  RESET_RATIO = 5'd8
) (
    input  logic                 div_clk,
    input  logic                 rst_n,
    input  logic                 ratio_toggle,
    input  logic [4:0]           ratio_int,
    input  logic [23:0]          ratio_frac,
    input  logic                 ratio_fractional,
    output logic [4:0]           p,
    output logic [GRAY_BITS-1:0] gray
);

    logic div_rst_n;
    logic toggle_synced, toggle_taken;

    logic [4:0]  int_ratio;
    logic [23:0] frac;
    logic        fractional;

    // reset released on the divider clock
    lifsynth_sync #(.WIDTH(1), .STAGES(2)) reset_sync (
        .clk(div_clk), .rst_n(rst_n), .d(1'b1), .q(div_rst_n)
    );

    lifsynth_sync #(.WIDTH(1), .STAGES(2)) toggle_sync (
        .clk(div_clk), .rst_n(div_rst_n), .d(ratio_toggle), .q(toggle_synced)
    );

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            toggle_taken <= 1'b0;
            int_ratio    <= RESET_RATIO;
            frac         <= '0;
            fractional   <= 1'b0;
        end else if (toggle_synced != toggle_taken) begin
            toggle_taken <= toggle_synced;
            int_ratio    <= ratio_int;
            frac         <= ratio_frac;
            fractional   <= ratio_fractional;
        end
    end

    /* verilator lint_off PINCONNECTEMPTY */
    lifsynth_mash #(.WIDTH(24), .RESET_RATIO(RESET_RATIO)) mash (
        .div(div_clk),
        .reset_n(div_rst_n),
        .fractional(fractional),
        .int_ratio(int_ratio),
        .frac(frac),
        .y(),
        .p(p)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    lifsynth_gray_counter #(.WIDTH(GRAY_BITS)) counter (
        .clk(div_clk), .rst_n(div_rst_n), .gray(gray)
    );

endmodule
