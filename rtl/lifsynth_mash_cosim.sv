// lifsynth_mash for ngspice d_cosim, fixed ratio, one vector each way

`timescale 1ns / 1ps

module lifsynth_mash_cosim #(
    parameter int unsigned INT_RATIO = 17,
    parameter int unsigned FRAC = 11937634
) (
    input  logic [1:0] control,
    output logic [4:0] p
);

    // d_cosim drives the first listed node into the highest bit
    logic div, reset_n;
    assign div     = control[1];
    assign reset_n = control[0];

    /* verilator lint_off PINCONNECTEMPTY */
    lifsynth_mash #(.WIDTH(24), .RESET_RATIO(5'(INT_RATIO))) mash (
        .div(div),
        .reset_n(reset_n),
        .fractional(1'b1),
        .int_ratio(5'(INT_RATIO)),
        .frac(24'(FRAC)),
        .y(),
        .p(p)
    );
    /* verilator lint_on PINCONNECTEMPTY */

endmodule
