// trim_reg_reset_tb: trim_reg's reset test
`timescale 1ns / 1ps
// wait this long after a reset edge before looking: 0.5 ns on the RTL; the
// routed netlist's cell models take a unit delay a cell (the flow passes 5)
`ifndef LOOK_NS
`define LOOK_NS 0.5
`endif
module trim_reg_reset_tb;

    localparam real T_CLK = 20.0;          // 50 MHz, the flow's clock

    logic       clk = 1'b0;
    logic       rst_n;                     // X until the reset is applied
    logic       load;                      // X: never driven during reset
    wire  [5:0] code;                      // Z: never driven at all
    wire  [5:0] trim;

    trim_reg dut (.clk(clk), .rst_n(rst_n), .load(load), .code(code), .trim(trim));

    always #(T_CLK / 2) clk = ~clk;

    logic [5:0] unknown = '0;              // bits seen X or Z after reset
    int checks = 0;

    // Mark every trim bit that is X or Z now.
    task automatic look(input string what);
        checks++;
        for (int i = 0; i < 6; i++)
            if ($isunknown(trim[i])) begin
                if (!unknown[i])
                    $display("UNKNOWN %0.1f ns %s: trim[%0d] = %b", $realtime, what, i, trim[i]);
                unknown[i] = 1'b1;
            end
    endtask

    initial begin
        // Power up with rst_n unknown for a while, over a clock edge.
        #15 rst_n = 1'b0;                  // between edges (5 ns after one)
        #(`LOOK_NS) look("right after rst_n falls");
        repeat (3) begin @(posedge clk); #1 look("reset held, clock running"); end
        #4 rst_n = 1'b1;                   // released between edges
        #(`LOOK_NS) look("right after release");
        // Drive load low after release; code stays undriven.
        load = 1'b0;
        repeat (4) begin @(posedge clk); #1 look("after release, load low"); end
        // Print the figure: "reset_unknowns = N", the bits ever X or Z.
        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

    // Stop a bench that never reaches its end.
    initial begin
        #10000;
        $display("trim_reg_reset_tb: did not finish");
        $fatal(1);
    end

endmodule
