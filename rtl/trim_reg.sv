// trim_reg: the trim register
`timescale 1ns / 1ps
module trim_reg (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, active low
    input  logic       load,    // synchronous: trim takes code on a rising clk
    input  logic [5:0] code,    // [5] the sign s, [4:0] the magnitude m4..m0
    output logic [5:0] trim
);

    always_ff @(posedge clk or negedge rst_n) begin
        // clear every bit at once on reset: code 0, no trim current
        if (!rst_n) begin
            trim[5]   <= 1'b0;      // sign
            trim[4:0] <= 5'd0;      // magnitude
        // take code on a rising clk while load is high; else hold
        end else if (load) begin
            trim <= code;
        end
    end

endmodule
