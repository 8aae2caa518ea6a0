// Divider cycle counter with a Gray-coded register output

`timescale 1ns / 1ps

module lifsynth_gray_counter #(
    parameter int unsigned WIDTH = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count, count_next;

    assign count_next = count + 1'b1;

    // The Gray code is registered, not decoded from count, so that the
    // other domain only ever sees one bit change per clock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
