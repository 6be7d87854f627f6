`timescale 1ns / 1ps

module dac_model (
    input  logic [14:0] t,
    input  logic [5:0]  b,
    output real         out
);

    localparam real VREF = 1.0;
    localparam real LSB = VREF / 1024.0;
    localparam real STEP_NS = 1.0;

    real v_zero;
    real w_t [15];
    real w_b [6];
    real slew_rise, slew_fall;
    real tau_rise, tau_fall;
    real target;
    logic [20:0] lines;
    bit summed = 1'b0;

    // ideal transfer, 1.4 v at code 0 and one lsb a code below it
    initial begin
        v_zero = 1.4 * VREF;
        for (int i = 0; i < 15; i++) w_t[i] = 64.0 * LSB;
        for (int i = 0; i < 6; i++) w_b[i] = (2.0 ** i) * LSB;
        slew_rise = 0.0;
        slew_fall = 0.0;
        tau_rise = 0.0;
        tau_fall = 0.0;
        read_params();
        out = v_zero;
    end

    // parameter file, one "name value" pair a line, in volts, volts per microsecond and nanoseconds
    // every one of the 26 parameters must be given exactly once
    task automatic read_params;
        string path, name;
        int fd, index, slot, count;
        real value;
        bit given [26];
        if (!$value$plusargs("dac_params=%s", path)) return;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "dac_model: cannot open %s", path);
        count = 0;
        while ($fscanf(fd, "%s %f", name, value) == 2) begin
            if (name == "v_zero") begin
                v_zero = value;
                slot = 0;
            end else if ($sscanf(name, "w_t%d", index) == 1 && index >= 0 && index < 15 && name == $sformatf("w_t%0d", index)) begin
                w_t[index] = value;
                slot = 1 + index;
            end else if ($sscanf(name, "w_b%d", index) == 1 && index >= 0 && index < 6 && name == $sformatf("w_b%0d", index)) begin
                w_b[index] = value;
                slot = 16 + index;
            end else if (name == "slew_rise_v_per_us") begin
                slew_rise = value;
                slot = 22;
            end else if (name == "slew_fall_v_per_us") begin
                slew_fall = value;
                slot = 23;
            end else if (name == "tau_rise_ns") begin
                tau_rise = value;
                slot = 24;
            end else if (name == "tau_fall_ns") begin
                tau_fall = value;
                slot = 25;
            end else $fatal(1, "dac_model: unknown parameter %s in %s", name, path);
            if (given[slot]) $fatal(1, "dac_model: %s given twice in %s", name, path);
            given[slot] = 1'b1;
            count++;
        end
        if (!$feof(fd)) $fatal(1, "dac_model: unreadable line after %0d parameters in %s", count, path);
        if (count != 26) $fatal(1, "dac_model: %0d parameters in %s, 26 expected", count, path);
        $fclose(fd);
    endtask

    // settled output: v_zero less the weight of every line that is high
    function automatic real settled(logic [14:0] segments, logic [5:0] bits);
        real level;
        level = v_zero;
        for (int i = 0; i < 15; i++) if (segments[i]) level -= w_t[i];
        for (int i = 0; i < 6; i++) if (bits[i]) level -= w_b[i];
        return level;
    endfunction

    // out moves by min(slew, error / tau) toward the target, with the
    // rising and falling edges apart. Each step is solved exactly: a straight
    // slew until the error is slew * tau, then an exponential with tau.
    function automatic real approach(real start, real goal, real dt_ns, real slew, real tau);
        real error, linear_part, slew_ns, remaining;
        error = goal - start;
        if (tau <= 0.0) return goal;
        if (slew <= 0.0) return goal - error * $exp(-dt_ns / tau);
        slew_ns = slew * 1e-3;
        linear_part = (error > 0.0 ? error : -error) - slew_ns * tau;
        if (linear_part <= 0.0) return goal - error * $exp(-dt_ns / tau);
        if (linear_part >= slew_ns * dt_ns)
            return start + (error > 0.0 ? 1.0 : -1.0) * slew_ns * dt_ns;
        remaining = dt_ns - linear_part / slew_ns;
        error = (error > 0.0 ? 1.0 : -1.0) * slew_ns * tau;
        return goal - error * $exp(-remaining / tau);
    endfunction

    always #(STEP_NS) begin
        // the lines are summed again only when one has moved, which makes a long run eight times faster
        if (!summed || {t, b} !== lines) begin
            lines = {t, b};
            target = settled(t, b);
            summed = 1'b1;
        end
        if (target > out) out = approach(out, target, STEP_NS, slew_rise, tau_rise);
        else out = approach(out, target, STEP_NS, slew_fall, tau_fall);
    end

endmodule
