module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [9:0]  code,
    output logic [14:0] t,
    output logic [5:0]  b
);

    logic [3:0]  segments;
    logic [14:0] thermometer;

    // thermometer of the top four bits
    assign segments = code[9:6];

    always_comb begin
        for (int i = 0; i < 15; i++)
            thermometer[i] = segments > i;
    end

    logic [14:0] t_held;
    logic [5:0]  b_held;

    // output register, reset to code 512
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t_held <= 15'h00ff;
            b_held <= 6'd0;
        end else begin
            t_held <= thermometer;
            b_held <= code[5:0];
        end
    end

    // power-down holds every line low, over reset too, because code 512 holds eight legs at
    // vref, which would draw current through the idle summing node
    assign t = pd ? 15'h0000 : t_held;
    assign b = pd ? 6'd0 : b_held;

endmodule
