`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam real FIRST_EDGE_NS = 500.5;
    localparam real RESET_RELEASE_NS = 800.0;
    localparam real LAUNCH_NS = 1020.0;
    localparam real SAMPLE_LEAD_NS = 10.0;

    logic        clk;
    logic        rst_n;
    logic        pd;
    logic [9:0]  code;
    logic [14:0] t;
    logic [5:0]  b;
    real         out;

    string codes_path, trace_path;
    int codes_fd, trace_fd, points, value;
    int codes [$];
    real edge_ns, pd_rise_ns, pd_fall_ns;

    decoder output_register (.clk(clk), .rst_n(rst_n), .pd(pd), .code(code), .t(t), .b(b));
    dac_model model (.t(t), .b(b), .pd(pd), .out(out));

    // clock and reset as in the function bench, rising edges at 0.5 us + k us
    initial begin
        clk = 1'b0;
        #(FIRST_EDGE_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    initial begin
        rst_n = 1'b0;
        #(RESET_RELEASE_NS);
        rst_n = 1'b1;
    end

    // power-down from +pd_rise_ns to +pd_fall_ns if both are given, else pd stays low
    initial begin
        pd = 1'b0;
        if ($value$plusargs("pd_rise_ns=%f", pd_rise_ns) != $value$plusargs("pd_fall_ns=%f", pd_fall_ns))
            $fatal(1, "model_tb: +pd_rise_ns and +pd_fall_ns go together");
        if ($value$plusargs("pd_rise_ns=%f", pd_rise_ns)) begin
            if (!(pd_rise_ns >= 0.0 && pd_fall_ns > pd_rise_ns))
                $fatal(1, "model_tb: pd rises at %g ns and falls at %g ns", pd_rise_ns, pd_fall_ns);
            #(pd_rise_ns) pd = 1'b1;
            #(pd_fall_ns - pd_rise_ns) pd = 1'b0;
        end
    end

    // code sequence, one decimal code a line
    initial begin
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: no +codes=FILE");
        if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "model_tb: no +trace=FILE");
        if (!$value$plusargs("points=%d", points)) points = 1;
        if (points < 1) $fatal(1, "model_tb: %0d points an update", points);
        codes_fd = $fopen(codes_path, "r");
        if (codes_fd == 0) $fatal(1, "model_tb: cannot open %s", codes_path);
        while ($fscanf(codes_fd, "%d", value) == 1) begin
            if (value < 0 || value > 1023) $fatal(1, "model_tb: code %0d in %s", value, codes_path);
            codes.push_back(value);
        end
        if (!$feof(codes_fd)) $fatal(1, "model_tb: unreadable line after %0d codes in %s", codes.size(), codes_path);
        if (codes.size() == 0) $fatal(1, "model_tb: no codes in %s", codes_path);
        $fclose(codes_fd);
        trace_fd = $fopen(trace_path, "w");
        if (trace_fd == 0) $fatal(1, "model_tb: cannot write %s", trace_path);
        $fwrite(trace_fd, "update time_ns out\n");

        // code k is launched after the falling edge and taken by the register at the next rising edge
        code = 10'd0;
        fork
            begin
                #(LAUNCH_NS);
                for (int k = 0; k < codes.size(); k++) begin
                    code = codes[k];
                    #(PERIOD_NS);
                end
            end
            for (int k = 0; k < codes.size(); k++) begin
                edge_ns = FIRST_EDGE_NS + PERIOD_NS * (k + 1);
                for (int j = 1; j <= points; j++) begin
                    #(edge_ns + PERIOD_NS * j / points - SAMPLE_LEAD_NS - $realtime);
                    $fwrite(trace_fd, "%0d %.4f %.9f\n", k, $realtime, out);
                end
            end
        join
        $fclose(trace_fd);
        $finish;
    end

endmodule
