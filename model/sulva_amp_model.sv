`timescale 1ns/1ps

// Amplifier of SULVA as a follower: one pole at fu, slew-limited, with the held state of a wake
module sulva_amp_model #(
    parameter real DC_GAIN_DB = 96.23,
    parameter real FU_MHZ = 2.698,
    parameter real SLEW_UP_V_PER_US = 0.661,
    parameter real SLEW_DOWN_V_PER_US = 0.586,
    parameter real OFFSET_MV = 0.081,
    parameter real LINE_PF = 100.0,
    parameter real LEAK_NA = 0.468,
    parameter real ENTRY_STEP_MV = 0.778,
    parameter real SETTLE_KICK_MV = -0.560,
    parameter real LEG_STEP_MV = 2.988,
    parameter real HELD_STEP_MV = -9.90,
    parameter real HELD_NS = 35.0,
    parameter real STEP_NS = 1.0
) (
    input  real  vdd,
    input  real  tap,
    input  logic biased,
    input  logic out_en,
    input  logic rel_amp,
    input  logic en_settle,
    output real  line
);

    localparam real PI = 3.14159265358979;
    localparam real TAU_NS = 1.0e3 / (2.0 * PI * FU_MHZ);
    localparam real GAIN = 10.0 ** (DC_GAIN_DB / 20.0);
    // 1 nA into 1 pF is 1 uV/ns
    localparam real LEAK_V_PER_NS = 1.0e-6 * LEAK_NA / LINE_PF;

    real t_last = 0.0;
    real t_release = -1.0e12;
    logic driving = 1'b0;

    initial line = 0.0;

    // settled value
    // The follower reads TAP less the share that the finite gain leaves, plus the offset
    // that the wake run shows at its end.
    function automatic real target(input real at);
        target = tap * GAIN / (1.0 + GAIN) + 1.0e-3 * OFFSET_MV
                 + 1.0e-3 * HELD_STEP_MV * $exp(-(at - t_release) / HELD_NS);
    endfunction

    // one pole with slew limit, exact for a fixed goal
    // Above the knee the slew rate sets the speed, below it the pole at fu does.
    function automatic real follow(input real from, input real goal, input real span);
        real error;
        real rate;
        real knee;
        real slewing;
        error = goal - from;
        rate = 1.0e-3 * ((error > 0.0) ? SLEW_UP_V_PER_US : SLEW_DOWN_V_PER_US);
        knee = rate * TAU_NS;
        if (error > knee || error < -knee) begin
            slewing = ((error > 0.0 ? error : -error) - knee) / rate;
            if (slewing >= span)
                return from + ((error > 0.0) ? rate : -rate) * span;
            error = (error > 0.0) ? knee : -knee;
            span = span - slewing;
        end
        return goal - error * $exp(-span / TAU_NS);
    endfunction

    function automatic real clamp(input real value);
        if (value > vdd)
            return (vdd > 0.0) ? vdd : 0.0;
        if (value < 0.0)
            return 0.0;
        return value;
    endfunction

    task automatic advance;
        real now;
        real span;
        now = $realtime;
        span = now - t_last;
        if (span > 0.0) begin
            if (driving)
                line = follow(line, target(t_last + 0.5 * span), span);
            else
                line = line + LEAK_V_PER_NS * span;
            line = clamp(line);
            t_last = now;
        end
    endtask

    always #(STEP_NS) advance();

    // switching events
    // Each is a charge step on the line: the legs closing on the held gates, the
    // legs opening at power-down entry, and the detector's turn-on through TAP.
    always @(posedge out_en) begin
        advance();
        line = clamp(line + 1.0e-3 * LEG_STEP_MV);
    end

    always @(negedge out_en) begin
        advance();
        line = clamp(line + 1.0e-3 * ENTRY_STEP_MV);
    end

    always @(posedge en_settle) begin
        advance();
        line = clamp(line + 1.0e-3 * SETTLE_KICK_MV);
    end

    always @(posedge rel_amp) begin
        advance();
        t_release = $realtime;
    end

    // The span up to any change of mode is taken in the old mode.
    always @(out_en or rel_amp or biased) begin
        advance();
        driving = out_en && rel_amp && biased;
    end

endmodule
