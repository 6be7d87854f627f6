`timescale 1ns / 1ps

module decoder_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam real VREF = 1.0;
    localparam real V_ZERO = 1.4 * VREF;
    localparam real LSB = VREF / 1024.0;
    localparam real TOLERANCE = 1e-6;
    localparam int CHECKS = 15;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd;
    logic [9:0]  code;
    logic [14:0] t;
    logic [5:0]  b;
    real         out;

    logic [9:0]  codes [4] = '{10'd0, 10'd1023, 10'd341, 10'd682};
    int level;
    int unknown_outputs = 0;
    int failures = 0;
    int checks = 0;

    decoder dut (.clk(clk), .rst_n(rst_n), .pd(pd), .code(code), .t(t), .b(b));
    dac_model model (.t(t), .b(b), .pd(pd), .out(out));

    always #(PERIOD / 2) clk = ~clk;

    // every x or z bit on the 21 lines counts as unknown, and known lines must carry the expected
    // code, or be low while pd is high
    task automatic check(input string when, input logic [9:0] expected);
        int unknown;
        logic [14:0] want_t;
        logic [5:0] want_b;
        real error;
        checks++;
        unknown = 0;
        for (int i = 0; i < 15; i++) if (t[i] !== 1'b0 && t[i] !== 1'b1) unknown++;
        for (int i = 0; i < 6; i++) if (b[i] !== 1'b0 && b[i] !== 1'b1) unknown++;
        unknown_outputs += unknown;
        if (unknown > 0)
            $display("unknown %s: %0d lines, t = %b b = %b at %0t", when, unknown, t, b, $time);
        if (unknown == 0) begin
            for (int i = 0; i < 15; i++) want_t[i] = !pd && expected[9:6] > i;
            want_b = pd ? 6'd0 : expected[5:0];
            error = out - (pd ? 0.0 : V_ZERO - expected * LSB);
            if (t !== want_t || b !== want_b || error > TOLERANCE || error < -TOLERANCE) begin
                failures++;
                $display("wrong %s: t = %b b = %b out = %.7f V, code %0d with pd %b expected at %0t",
                         when, t, b, out, expected, pd, $time);
            end
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // pd is held known for the whole run, low or high as +pd asks
        if (!$value$plusargs("pd=%d", level) || level < 0 || level > 1)
            $fatal(1, "decoder_reset_tb: +pd=0 or +pd=1 needed");
        pd = level[0];
        code = 'x;
        rst_n = 1'bx;

        // power-up reset, asserted away from a clock edge with the inputs unknown
        #100 rst_n = 1'b0;
        #2.5 check("in reset before any clock edge", 10'd512);
        repeat (3) begin
            @(negedge clk);
            check("in reset with the clock running", 10'd512);
        end

        // known codes from the falling edge, reset released on the next one
        code = 10'd1023;
        @(negedge clk);
        rst_n = 1'b1;
        foreach (codes[i]) begin
            code = codes[i];
            @(negedge clk);
            check("after release", codes[i]);
        end

        // reset again in the middle of the high phase, with the inputs unknown
        @(posedge clk);
        #200;
        code = 'x;
        rst_n = 1'b0;
        #2.5 check("just after reset mid-run", 10'd512);
        repeat (3) begin
            @(negedge clk);
            check("in reset mid-run", 10'd512);
        end

        code = 10'd0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            check("after the second release", 10'd0);
        end

        if (checks != CHECKS)
            $fatal(1, "decoder_reset_tb: %0d checks made, %0d expected", checks, CHECKS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(PERIOD * 40);
        $fatal(1, "decoder_reset_tb: sequence did not finish");
    end

endmodule
