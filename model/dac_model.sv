`timescale 1ns / 1ps

module dac_model (
    input  logic [14:0] t,
    input  logic [5:0]  b,
    input  logic        pd,
    output real         out
);

    localparam real VREF = 1.0;
    localparam real LSB = VREF / 1024.0;
    localparam real STEP_NS = 1.0;
    localparam int COUNT = 33;

    real v_zero, bow, bit_delay;
    real w_t [15];
    real w_b [6];
    real slew_rise, slew_fall;

    // time constants at midscale, with their slope and curvature against the output's level
    real tau_rise, slope_rise, curve_rise;
    real tau_fall, slope_fall, curve_fall;
    real midscale, lowest;

    // power-down decay toward 0 v
    real tau_pd;

    // each change of the lines reaches the output when it is made, the bits' bit_delay later
    logic [14:0] segments_seen, segments_next;
    logic [5:0] bits_seen, bits_next;
    bit down_seen, down_next;
    real segments_at, bits_at, down_at;
    real target;
    bit started = 1'b0;
    bit pending = 1'b0;

    // ideal transfer, 1.4 v at code 0 and one lsb a code below it
    initial begin
        v_zero = 1.4 * VREF;
        bow = 0.0;
        bit_delay = 0.0;
        for (int i = 0; i < 15; i++) w_t[i] = 64.0 * LSB;
        for (int i = 0; i < 6; i++) w_b[i] = (2.0 ** i) * LSB;
        slew_rise = 0.0;
        slew_fall = 0.0;
        tau_rise = 0.0;
        slope_rise = 0.0;
        curve_rise = 0.0;
        tau_fall = 0.0;
        slope_fall = 0.0;
        curve_fall = 0.0;
        tau_pd = 0.0;
        read_params();
        midscale = code_level(512);
        lowest = code_level(1023);
        out = v_zero;
    end

    // parameter file, one "name value" pair a line, in volts, volts per microsecond and nanoseconds
    // every one of the parameters must be given exactly once
    task automatic read_params;
        string path, name;
        int fd, index, slot, count;
        real value;
        bit given [COUNT];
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
            end else if (name == "bow_v") begin
                bow = value;
                slot = 22;
            end else if (name == "bit_delay_ns") begin
                bit_delay = value;
                slot = 23;
            end else if (name == "slew_rise_v_per_us") begin
                slew_rise = value;
                slot = 24;
            end else if (name == "slew_fall_v_per_us") begin
                slew_fall = value;
                slot = 25;
            end else if (name == "tau_rise_ns") begin
                tau_rise = value;
                slot = 26;
            end else if (name == "tau_rise_slope_ns_per_v") begin
                slope_rise = value;
                slot = 27;
            end else if (name == "tau_rise_curve_ns_per_v2") begin
                curve_rise = value;
                slot = 28;
            end else if (name == "tau_fall_ns") begin
                tau_fall = value;
                slot = 29;
            end else if (name == "tau_fall_slope_ns_per_v") begin
                slope_fall = value;
                slot = 30;
            end else if (name == "tau_fall_curve_ns_per_v2") begin
                curve_fall = value;
                slot = 31;
            end else if (name == "tau_pd_ns") begin
                tau_pd = value;
                slot = 32;
            end else $fatal(1, "dac_model: unknown parameter %s in %s", name, path);
            if (given[slot]) $fatal(1, "dac_model: %s given twice in %s", name, path);
            given[slot] = 1'b1;
            count++;
        end
        if (!$feof(fd)) $fatal(1, "dac_model: unreadable line after %0d parameters in %s", count, path);
        if (count != COUNT) $fatal(1, "dac_model: %0d parameters in %s, %0d expected", count, path, COUNT);
        if (bit_delay < 0.0) $fatal(1, "dac_model: bit_delay_ns of %g in %s, the bits cannot lead", bit_delay, path);
        if (tau_pd < 0.0) $fatal(1, "dac_model: tau_pd_ns of %g in %s is negative", tau_pd, path);
        $fclose(fd);
    endtask

    // settled output: v_zero less the weight of every line that is high, and less the bow,
    // parabolic in the share x of full scale and bow below the chord at midscale
    function automatic real settled(logic [14:0] segments, logic [5:0] bits);
        real drop, full, x;
        drop = 0.0;
        full = 0.0;
        for (int i = 0; i < 15; i++) begin
            full += w_t[i];
            if (segments[i]) drop += w_t[i];
        end
        for (int i = 0; i < 6; i++) begin
            full += w_b[i];
            if (bits[i]) drop += w_b[i];
        end
        x = drop / full;
        return v_zero - drop - 4.0 * bow * x * (1.0 - x);
    endfunction

    function automatic real code_level(int code);
        logic [14:0] segments;
        for (int i = 0; i < 15; i++) segments[i] = (code >> 6) > i;
        return settled(segments, code[5:0]);
    endfunction

    // out moves at slew * tanh(error / (slew * tau)): error / tau for a small error, slew for a
    // large one. Each step is solved exactly, sinh(error / (slew * tau)) decays with tau.
    function real approach(input real start, input real goal, input real dt_ns, input real slew, input real tau);
        real error, scale;
        error = start - goal;
        if (tau <= 0.0) return goal;
        if (slew <= 0.0) return goal + error * $exp(-dt_ns / tau);
        scale = slew * 1e-3 * tau;

        // sinh overflows far beyond any real step, where the rate is the slew to 1e-100
        if (error > 200.0 * scale) return start - slew * 1e-3 * dt_ns;
        if (error < -200.0 * scale) return start + slew * 1e-3 * dt_ns;
        return goal + scale * $asinh($sinh(error / scale) * $exp(-dt_ns / tau));
    endfunction

    // the time constants are fitted over the swing, so below it, on the way back from power-down,
    // they keep their value at its lower end
    task advance(input real dt_ns);
        real offset;
        if (dt_ns <= 0.0) return;
        if (down_seen) begin
            out = tau_pd > 0.0 ? out * $exp(-dt_ns / tau_pd) : 0.0;
            return;
        end
        offset = (out < lowest ? lowest : out) - midscale;
        if (target > out) out = approach(out, target, dt_ns, slew_rise, tau_rise + (slope_rise + curve_rise * offset) * offset);
        else out = approach(out, target, dt_ns, slew_fall, tau_fall + (slope_fall + curve_fall * offset) * offset);
    endtask

    // the steps read these copies rather than the inputs, because an input that moves on a step's own
    // instant can reach the step before its time is recorded, which would place the change a step early
    always @(t) begin
        segments_at = $realtime;
        segments_next = t;
        pending = 1'b1;
    end
    always @(b) begin
        bits_at = $realtime + bit_delay;
        bits_next = b;
        pending = 1'b1;
    end
    always @(pd) begin
        down_at = $realtime;
        down_next = pd === 1'b1;
        pending = 1'b1;
    end

    // a step that a change reaches is split at that instant, and the lines are summed again only
    // when one has moved, which makes a long run eight times faster
    always #(STEP_NS) begin
        real done, at;
        int change;
        done = $realtime - STEP_NS;
        if (!started) begin
            segments_seen = t;
            segments_next = t;
            bits_seen = b;
            bits_next = b;
            down_seen = pd === 1'b1;
            down_next = down_seen;
            target = settled(t, b);
            started = 1'b1;
        end

        // changes that reached the output within this step, earliest first
        if (pending) begin
            do begin
                change = 0;
                at = $realtime;
                if (segments_seen !== segments_next && segments_at <= at) begin
                    change = 1;
                    at = segments_at;
                end
                if (bits_seen !== bits_next && (bits_at < at || change == 0 && bits_at <= at)) begin
                    change = 2;
                    at = bits_at;
                end
                if (down_seen != down_next && (down_at < at || change == 0 && down_at <= at)) begin
                    change = 3;
                    at = down_at;
                end
                if (change != 0) begin
                    advance(at - done);
                    if (at > done) done = at;
                    case (change)
                        1: segments_seen = segments_next;
                        2: bits_seen = bits_next;
                        default: down_seen = down_next;
                    endcase
                    target = settled(segments_seen, bits_seen);
                end
            end while (change != 0);
            pending = segments_seen !== segments_next || bits_seen !== bits_next || down_seen != down_next;
        end
        advance($realtime - done);
    end

endmodule
