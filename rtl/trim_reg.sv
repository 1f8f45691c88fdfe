// trim_reg: the six static trim pins of rx_frontend (m0..m4, s).
// The tester loads a code once; nothing here switches during an analog run.
// trim[5]   = s, the sign (1 moves outp down against outn)
// trim[4:0] = m4..m0, the magnitude in trim_dac LSBs
// Reset (rst_n low, asynchronous) clears every bit: code 0, no trim current.
`timescale 1ns / 1ps
module trim_reg (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, active low
    input  logic       load,    // synchronous: trim takes code on a rising clk
    input  logic [5:0] code,
    output logic [5:0] trim
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim[5]   <= 1'b0;      // sign
            trim[4:0] <= 5'd0;      // magnitude
        end else if (load) begin
            trim <= code;
        end
    end

endmodule
