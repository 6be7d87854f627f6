`timescale 1ns / 1ps

module decoder_tb;

    localparam real PERIOD = 1000.0;
    localparam real VREF = 1.0;
    localparam real LSB = VREF / 1024.0;
    localparam real V_ZERO = 1.4 * VREF;
    localparam real TOLERANCE = 1e-6;
    localparam int CODES = 1024;
    localparam int REPORTED = 10;

    // pd and rst_n move at random instants, but never within MARGIN of a clock edge, so that every
    // check, SETTLE after an edge of its own, sees settled lines in the gate netlist too
    localparam real MARGIN = 5.0;
    localparam real SETTLE = 2.5;
    localparam int ALONE = 24;
    localparam int OVERLAPS = 16;
    localparam int UPDATES = 400;
    localparam int CHECKS = 2 * CODES + 3 + 4 * ALONE + UPDATES + 5 * OVERLAPS;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd = 1'b0;
    logic [9:0]  code;
    logic [14:0] t;
    logic [5:0]  b;
    real         out;

    int order [CODES];
    logic [9:0] random_codes [UPDATES];
    int failures = 0;
    int checks = 0;

    // the episodes' own stream, so the shuffle keeps its order
    logic [31:0] state = 32'h6d2b79f5;

    decoder dut (.clk(clk), .rst_n(rst_n), .pd(pd), .code(code), .t(t), .b(b));
    dac_model model (.t(t), .b(b), .pd(pd), .out(out));

    always #(PERIOD / 2) clk = ~clk;

    // what the register must hold, and the lines carry while pd is low
    logic [9:0] held;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) held <= 10'd512;
        else held <= code;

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

    function automatic int draw(input int bound);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state % bound;
    endfunction

    // an instant of the period that starts at a falling edge, in ns from that edge
    function automatic real phase();
        real offset;
        offset = MARGIN + draw(1_000_000) * (PERIOD - 4.0 * MARGIN) / 1e6;
        if (offset > PERIOD / 2 - MARGIN) offset += 2.0 * MARGIN;
        return offset;
    endfunction

    function automatic logic [14:0] thermometer(logic [9:0] value);
        logic [14:0] lines;
        for (int i = 0; i < 15; i++) lines[i] = value[9:6] > i;
        return lines;
    endfunction

    // one check of the register lines and the model against a code, or against every line low
    // and out at 0 V while pd is high
    task automatic check(input logic [9:0] expected, input string when);
        logic [14:0] want_t;
        logic [5:0] want_b;
        real level, error;
        checks++;
        want_t = pd ? 15'd0 : thermometer(expected);
        want_b = pd ? 6'd0 : expected[5:0];
        level = pd ? 0.0 : V_ZERO - expected * LSB;
        if (t !== want_t || b !== want_b) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch %s: code %0d with pd %b gives t = %015b b = %06b at %0t", when, expected, pd, t, b, $time);
        end
        error = out - level;
        if (error > TOLERANCE || error < -TOLERANCE) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch %s: code %0d with pd %b gives out = %.7f V, %.7f V expected at %0t", when, expected, pd, out, level, $time);
        end
    endtask

    // pd alone over the shuffled codes
    task automatic pd_alone;
        repeat (ALONE) begin
            repeat (4 + draw(29)) @(negedge clk);
            #(phase());
            pd = 1'b1;
            #(SETTLE) check(held, "just after pd rose");
            repeat (1 + draw(4)) @(negedge clk);
            #(phase() - SETTLE) check(held, "just before pd falls");
            #(SETTLE) pd = 1'b0;
            #(SETTLE) check(held, "just after pd fell");
            #(PERIOD - SETTLE) check(held, "a clock after pd fell");
        end
    endtask

    // pd and rst_n in every order of overlap, each edge in a later period than the last
    localparam int PD_RISES = 0, RESET_FALLS = 1, RESET_RISES = 2, PD_FALLS = 3;

    function automatic int overlap_step(input int order, input int index);
        case (order)
            0: return index == 0 ? PD_RISES : index == 1 ? RESET_FALLS : index == 2 ? RESET_RISES : PD_FALLS;
            1: return index == 0 ? RESET_FALLS : index == 1 ? PD_RISES : index == 2 ? RESET_RISES : PD_FALLS;
            2: return index == 0 ? PD_RISES : index == 1 ? RESET_FALLS : index == 2 ? PD_FALLS : RESET_RISES;
            default: return index == 0 ? RESET_FALLS : index == 1 ? PD_RISES : index == 2 ? PD_FALLS : RESET_RISES;
        endcase
    endfunction

    task automatic pd_with_reset;
        int step;
        for (int episode = 0; episode < OVERLAPS; episode++) begin
            repeat (2 + draw(6)) @(negedge clk);
            for (int i = 0; i < 4; i++) begin
                if (i > 0) repeat (1 + draw(3)) @(negedge clk);
                #(phase());
                step = overlap_step(episode % 4, i);
                case (step)
                    PD_RISES: pd = 1'b1;
                    RESET_FALLS: rst_n = 1'b0;
                    RESET_RISES: rst_n = 1'b1;
                    default: pd = 1'b0;
                endcase
                #(SETTLE) check(held, $sformatf("just after %s", step == PD_RISES ? "pd rose"
                    : step == RESET_FALLS ? "reset" : step == RESET_RISES ? "release" : "pd fell"));
                if (step == PD_FALLS) #(PERIOD - SETTLE) check(held, "a clock after pd fell");
            end
        end
    endtask

    task automatic update_randomly;
        foreach (random_codes[i]) begin
            @(negedge clk);
            check(held, "at the falling edge");
            code = random_codes[i];
        end
    endtask

    initial begin
        logic [9:0] previous;
        int seen [CODES];

        $timeformat(-9, 3, " ns", 0);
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
        fork
            foreach (order[i]) begin
                code = order[i];
                #(PERIOD / 2 - 1);
                check(previous, "before the rising edge");
                @(negedge clk);
                check(order[i], "one clock later");
                previous = order[i];
            end
            pd_alone();
        join

        // asynchronous reset in the middle of the high phase
        @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #(SETTLE) check(10'd512, "just after reset");
        @(negedge clk);
        check(10'd512, "in reset");

        // random codes under pd and rst_n together
        foreach (random_codes[i]) random_codes[i] = draw(CODES);
        #(phase());
        rst_n = 1'b1;
        fork
            update_randomly();
            pd_with_reset();
        join

        if (checks != CHECKS)
            $fatal(1, "decoder_tb: %0d checks made, %0d expected", checks, CHECKS);
        $display("%0d checks made", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // bound on simulated time
    initial begin
        #(PERIOD * (CODES + UPDATES + 50));
        $fatal(1, "decoder_tb: sequence did not finish");
    end

endmodule
