`timescale 1ns / 1ps

module lines_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [9:0]  code;
    logic [14:0] t;
    logic [5:0]  b;

    decoder output_register (.clk(clk), .rst_n(rst_n), .pd(1'b0), .code(code), .t(t), .b(b));

    // every code through the register, one line of t14 to t0 and b5 to b0 a code
    initial begin
        #1 rst_n = 1'b1;
        for (int value = 0; value < 1024; value++) begin
            code = value;
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            $display("%0d %b %b", value, t, b);
        end
        $finish;
    end

endmodule
