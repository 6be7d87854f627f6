`timescale 1ns / 1ps

module decoder_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam real VREF = 1.0;
    localparam real MIDSCALE = 1.4 * VREF - 512.0 * VREF / 1024.0;
    localparam real TOLERANCE = 1e-6;
    localparam int CHECKS = 15;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [9:0]  code;
    logic [14:0] t;
    logic [5:0]  b;
    real         out;

    logic [9:0]  codes [4] = '{10'd0, 10'd1023, 10'd341, 10'd682};
    int unknown_outputs = 0;
    int wrong = 0;
    int checks = 0;

    decoder dut (.clk(clk), .rst_n(rst_n), .code(code), .t(t), .b(b));
    dac_model model (.t(t), .b(b), .out(out));

    always #(PERIOD / 2) clk = ~clk;

    // every x or z bit on the 21 lines counts, a known but wrong value is only reported
    task automatic check(input string when, input bit in_reset);
        int unknown;
        real error;
        checks++;
        unknown = 0;
        for (int i = 0; i < 15; i++) if (t[i] !== 1'b0 && t[i] !== 1'b1) unknown++;
        for (int i = 0; i < 6; i++) if (b[i] !== 1'b0 && b[i] !== 1'b1) unknown++;
        unknown_outputs += unknown;
        if (unknown > 0)
            $display("unknown %s: %0d lines, t = %b b = %b at %0t", when, unknown, t, b, $time);
        if (in_reset && unknown == 0) begin
            error = out - MIDSCALE;
            if (t !== 15'h00ff || b !== 6'd0 || error > TOLERANCE || error < -TOLERANCE) begin
                wrong++;
                $display("not code 512 %s: t = %b b = %b out = %.7f V at %0t", when, t, b, out, $time);
            end
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        code = 'x;
        rst_n = 1'bx;

        // power-up reset, asserted away from a clock edge with the inputs unknown
        #100 rst_n = 1'b0;
        #2 check("in reset before any clock edge", 1'b1);
        repeat (3) begin
            @(negedge clk);
            check("in reset with the clock running", 1'b1);
        end

        // known codes from the falling edge, reset released on the next one
        code = 10'd1023;
        @(negedge clk);
        rst_n = 1'b1;
        foreach (codes[i]) begin
            code = codes[i];
            @(negedge clk);
            check("after release", 1'b0);
        end

        // reset again in the middle of the high phase, with the inputs unknown
        @(posedge clk);
        #200;
        code = 'x;
        rst_n = 1'b0;
        #2 check("just after reset mid-run", 1'b1);
        repeat (3) begin
            @(negedge clk);
            check("in reset mid-run", 1'b1);
        end

        code = 10'd0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            check("after the second release", 1'b0);
        end

        if (checks != CHECKS)
            $fatal(1, "decoder_reset_tb: %0d checks made, %0d expected", checks, CHECKS);
        if (wrong > 0) $display("note: %0d checks in reset saw known lines other than code 512", wrong);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(PERIOD * 40);
        $fatal(1, "decoder_reset_tb: sequence did not finish");
    end

endmodule
