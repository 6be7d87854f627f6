`timescale 1ns / 1ps

module decoder_tb;

    localparam real PERIOD = 1000.0;
    localparam real VREF = 1.0;
    localparam real LSB = VREF / 1024.0;
    localparam real V_ZERO = 1.4 * VREF;
    localparam real TOLERANCE = 1e-6;
    localparam int CODES = 1024;
    localparam int REPORTED = 10;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [9:0]  code;
    logic [14:0] t;
    logic [5:0]  b;
    real         out;

    int order [CODES];
    int failures = 0;
    int checks = 0;

    decoder dut (.clk(clk), .rst_n(rst_n), .code(code), .t(t), .b(b));
    dac_model model (.t(t), .b(b), .out(out));

    always #(PERIOD / 2) clk = ~clk;

    // fixed-seed shuffle, xorshift32 into fisher-yates
    task automatic shuffle;
        logic [31:0] state;
        int pick, swap;
        state = 32'h2545f491;
        for (int i = 0; i < CODES; i++) order[i] = i;
        for (int i = CODES - 1; i > 0; i--) begin
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            pick = state % (i + 1);
            swap = order[i];
            order[i] = order[pick];
            order[pick] = swap;
        end
    endtask

    function automatic logic [14:0] thermometer(logic [9:0] value);
        logic [14:0] lines;
        for (int i = 0; i < 15; i++) lines[i] = value[9:6] > i;
        return lines;
    endfunction

    // one check of the register lines and the model against a code
    task automatic check(input logic [9:0] expected, input string when);
        real level, error;
        checks++;
        if (t !== thermometer(expected) || b !== expected[5:0]) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch %s: code %0d gives t = %015b b = %06b at %0t", when, expected, t, b, $time);
        end
        level = V_ZERO - expected * LSB;
        error = out - level;
        if (error > TOLERANCE || error < -TOLERANCE) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch %s: code %0d gives out = %.7f V, %.7f V expected at %0t", when, expected, out, level, $time);
        end
    endtask

    initial begin
        logic [9:0] previous;
        int seen [CODES];

        $timeformat(-9, 0, " ns", 0);
        shuffle();
        foreach (seen[i]) seen[i] = 0;
        foreach (order[i]) seen[order[i]]++;
        foreach (seen[i]) if (seen[i] != 1) $fatal(1, "decoder_tb: code %0d appears %0d times in the order", i, seen[i]);

        // reset to code 512 with the clock running
        rst_n = 1'b0;
        code = 10'd0;
        repeat (2) @(negedge clk);
        check(10'd512, "in reset");
        rst_n = 1'b1;
        previous = 10'd512;

        // code changes at the falling edge, and is taken at the next rising edge
        foreach (order[i]) begin
            code = order[i];
            #(PERIOD / 2 - 1);
            check(previous, "before the rising edge");
            @(negedge clk);
            check(order[i], "one clock later");
            previous = order[i];
        end

        // asynchronous reset in the middle of the high phase
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #2 check(10'd512, "just after reset");
        @(negedge clk);
        check(10'd512, "in reset");

        if (checks != 2 * CODES + 3)
            $fatal(1, "decoder_tb: %0d checks made, %0d expected", checks, 2 * CODES + 3);
        $display("%0d checks made", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // bound on simulated time
    initial begin
        #(PERIOD * (CODES + 10));
        $fatal(1, "decoder_tb: sequence did not finish");
    end

endmodule
