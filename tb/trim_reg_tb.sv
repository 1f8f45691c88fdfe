// trim_reg_tb: trim_reg's self-checking bench
`timescale 1ns / 1ps
module trim_reg_tb;

    localparam real        T_CLK = 20.0;   // 50 MHz, the flow's clock
    localparam logic [5:0] RESET_VALUE = 6'd0;  // code 0: no trim current

    logic       clk = 1'b0;
    logic       rst_n;
    logic       load;
    logic [5:0] code;
    wire  [5:0] trim;

    trim_reg dut (.clk(clk), .rst_n(rst_n), .load(load), .code(code), .trim(trim));

    always #(T_CLK / 2) clk = ~clk;

    // Model what the six pins must hold.
    logic [5:0] model;
    always @(negedge rst_n) model = RESET_VALUE;
    always @(posedge clk) if (rst_n === 1'b1 && load === 1'b1) model = code;

    int failures = 0;
    int checks = 0;

    // Compare every bit with ===, so that an X or Z is a failure.
    task automatic check(input string what);
        checks++;
        if (trim !== model) begin
            failures++;
            $display("FAIL %0.1f ns %s: trim = %b, model = %b", $realtime, what, trim, model);
        end
    endtask

    // Check each output bit against its own reset value, after a reset.
    task automatic check_reset_value(input string what);
        for (int i = 0; i < 6; i++) begin
            checks++;
            if (trim[i] !== RESET_VALUE[i]) begin
                failures++;
                $display("FAIL %0.1f ns %s: trim[%0d] = %b, reset value %b",
                         $realtime, what, i, trim[i], RESET_VALUE[i]);
            end
        end
    endtask

    // Move the inputs only at the falling clock edge, half a period from the
    // rising edge that samples them.
    task automatic at_fall; @(negedge clk); #1; endtask

    initial begin
        // Reset at the start, then release.
        rst_n = 1'b0; load = 1'b0; code = 6'd0;
        #1 check_reset_value("power-up reset");
        repeat (2) at_fall;
        rst_n = 1'b1;
        check_reset_value("reset released");

        // Load every code and read it back, in a walk that flips many bits
        // between codes (i XOR a rotating pattern covers 0..63 once each).
        for (int i = 0; i < 64; i++) begin
            at_fall;
            code = 6'(i) ^ 6'b101010;
            load = 1'b1;
            @(posedge clk); #1;
            check($sformatf("load code %0d", code));
            if (trim !== code) begin
                failures++;
                $display("FAIL %0.1f ns read back: code %b, trim %b", $realtime, code, trim);
            end
        end

        // Hold load low: no change over several edges while code moves.
        at_fall; code = 6'b100101; load = 1'b1;
        at_fall; load = 1'b0;
        for (int i = 0; i < 8; i++) begin
            code = ~code ^ 6'(i);
            at_fall;
            check("load low, code changing");
            if (trim !== 6'b100101) begin
                failures++;
                $display("FAIL %0.1f ns hold: trim %b, expected 100101", $realtime, trim);
            end
        end

        // Reset mid-run, between clock edges, with all bits set and load high.
        at_fall; code = 6'b111111; load = 1'b1;
        @(posedge clk); #1 check("all ones loaded");
        #3 rst_n = 1'b0;                    // 4 ns after the rising edge
        #0.5 check_reset_value("async reset, before any clock edge");
        check("async reset, model");
        // Hold it over two rising edges with load high and a nonzero code.
        repeat (2) begin @(posedge clk); #1 check_reset_value("reset held over an edge"); end
        // Release it between edges (7 ns after a rising edge), load low.
        #6 load = 1'b0; rst_n = 1'b1;
        #0.5 check_reset_value("reset released between edges");
        repeat (3) begin @(posedge clk); #1 check_reset_value("after reset, load low"); end

        // Load again after the reset: a sign-only code and a magnitude-only one.
        at_fall; code = 6'b100000; load = 1'b1;
        @(posedge clk); #1 check("sign only after reset");
        at_fall; code = 6'b011111;
        @(posedge clk); #1 check("magnitude only after reset");

        // Reset again, with a pulse shorter than a clock period, between edges.
        at_fall; load = 1'b0;
        #2 rst_n = 1'b0;
        #2 check_reset_value("short reset pulse");
        #2 rst_n = 1'b1;
        @(posedge clk); #1 check_reset_value("after short reset pulse");

        // Print the figure: "failures = N".
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that never reaches its end, by time: it must not pass.
    initial begin
        #100000;
        $display("trim_reg_tb: did not finish");
        $fatal(1);
    end

endmodule
