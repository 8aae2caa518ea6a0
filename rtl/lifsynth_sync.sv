// Flip-flop synchroniser with asynchronous reset

`timescale 1ns / 1ps

module lifsynth_sync #(
    parameter int unsigned       WIDTH = 1,
    parameter int unsigned       STAGES = 2,
    parameter bit                FALLING = 1'b0,
    parameter logic [WIDTH-1:0]  RESET_VALUE = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] stage [STAGES];

    generate
        if (FALLING) begin : falling_edge
            always_ff @(negedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    for (int i = 0; i < STAGES; i++) stage[i] <= RESET_VALUE;
                end else begin
                    stage[0] <= d;
                    for (int i = 1; i < STAGES; i++) stage[i] <= stage[i-1];
                end
            end
        end else begin : rising_edge
            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n) begin
                    for (int i = 0; i < STAGES; i++) stage[i] <= RESET_VALUE;
                end else begin
                    stage[0] <= d;
                    for (int i = 1; i < STAGES; i++) stage[i] <= stage[i-1];
                end
            end
        end
    endgenerate

    assign q = stage[STAGES-1];

endmodule
