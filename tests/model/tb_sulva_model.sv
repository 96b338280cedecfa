`timescale 1ns/1ps

// Self-checking testbench of the SULVA model with its RTL sequencer
module tb_sulva_model #(
    // defaults: the first model bench fit at typical, kept fixed for the testbench
    parameter real VDD_V = 1.2,
    parameter real DC_GAIN_DB = 96.23,
    parameter real FU_MHZ = 2.698,
    parameter real SLEW_UP_V_PER_US = 0.661,
    parameter real SLEW_DOWN_V_PER_US = 0.586,
    parameter real OFFSET_MV = 0.081,
    parameter real LEAK_NA = 0.468,
    parameter real HELD_STEP_MV = -9.90,
    parameter real HELD_NS = 35.0
);

    localparam real TAP_V = 0.75;
    localparam real PERIOD = 20.0;
    // least cycles of each step before the next one
    localparam int BIAS_CYCLES = 4;
    localparam int LINES_CYCLES = 4;
    localparam int LEG_CYCLES = 1;
    localparam int AMP_CYCLES = 16;
    localparam real WAKE_LIMIT_NS = 20000.0;

    real vdd = 0.0;
    real tap = TAP_V;
    logic clk = 1'b0;
    logic pd = 1'b1;
    logic bias_fault = 1'b0;
    real line;
    logic ready, en_bias, rel_bias, out_en, en_settle, rel_amp, por_n, bias_ok, settled;

    sulva_model #(
        .DC_GAIN_DB        (DC_GAIN_DB),
        .FU_MHZ            (FU_MHZ),
        .SLEW_UP_V_PER_US  (SLEW_UP_V_PER_US),
        .SLEW_DOWN_V_PER_US(SLEW_DOWN_V_PER_US),
        .OFFSET_MV         (OFFSET_MV),
        .LEAK_NA           (LEAK_NA),
        .HELD_STEP_MV      (HELD_STEP_MV),
        .HELD_NS           (HELD_NS)
    ) dut (
        .vdd       (vdd),
        .tap       (tap),
        .clk       (clk),
        .pd        (pd),
        .bias_fault(bias_fault),
        .line      (line),
        .ready     (ready),
        .en_bias   (en_bias),
        .rel_bias  (rel_bias),
        .out_en    (out_en),
        .en_settle (en_settle),
        .rel_amp   (rel_amp),
        .por_n     (por_n),
        .bias_ok   (bias_ok),
        .settled   (settled)
    );

    wire [5:0] outputs = {en_bias, rel_bias, out_en, en_settle, rel_amp, ready};

    initial begin
        #10.25;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    int failures = 0;
    string case_name = "start";

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 40)
            $display("FAIL %s at %0.2f ns: %s", case_name, $realtime, message);
    endtask

    function automatic real final_line;
        real gain;
        gain = 10.0 ** (DC_GAIN_DB / 20.0);
        return tap * gain / (1.0 + gain) + 1.0e-3 * OFFSET_MV;
    endfunction

    function automatic real line_error;
        real error;
        error = line - final_line();
        return (error < 0.0) ? -error : error;
    endfunction

    // unknowns on every output
    // The monitor starts once PD or POR_N has reset the sequencer at time zero and
    // never stops. Each output is sampled every nanosecond, off the clock edges, and
    // each run of bad samples counts as one failure.
    logic armed = 1'b0;
    initial #1 armed = 1'b1;

    logic was_unknown = 1'b0;
    always #1.0 if (armed) begin
        if ($isunknown(outputs) || line != line) begin
            if (!was_unknown)
                fail($sformatf("unknown output %b (en_bias rel_bias out_en en_settle rel_amp ready), LINE %f",
                               outputs, line));
            was_unknown = 1'b1;
        end else
            was_unknown = 1'b0;
    end

    // nesting of the outputs
    // Every step keeps the outputs of the steps before it, so a later output high with
    // an earlier one low is a wrong code, whatever the state encoding.
    logic was_disordered = 1'b0;
    always #1.0 if (armed && !$isunknown(outputs)) begin
        if ((ready && !rel_amp) || (rel_amp && !out_en) || (out_en && !rel_bias)
            || (rel_bias && !en_bias) || (en_settle && !en_bias) || (rel_bias && !en_settle)) begin
            if (!was_disordered)
                fail($sformatf("outputs out of order: %b", outputs));
            was_disordered = 1'b1;
        end else
            was_disordered = 1'b0;
    end

    // READY only on a valid line
    logic was_invalid = 1'b0;
    always #1.0 if (armed) begin
        if (ready === 1'b1 && line_error() > 1.0e-3) begin
            if (!was_invalid)
                fail($sformatf("READY high with LINE %.3f mV from final", 1.0e3 * (line - final_line())));
            was_invalid = 1'b1;
        end else
            was_invalid = 1'b0;
    end

    // least length of each step
    realtime rise_en_bias = -1.0e9;
    realtime rise_rel_bias = -1.0e9;
    realtime rise_out_en = -1.0e9;
    realtime rise_rel_amp = -1.0e9;
    realtime rise_ready = -1.0e9;

    always @(posedge en_bias) rise_en_bias = $realtime;

    always @(posedge rel_bias) begin
        if ($realtime - rise_en_bias < BIAS_CYCLES * PERIOD - 1.0)
            fail("REL_BIAS before the bias step's least length");
        rise_rel_bias = $realtime;
    end

    always @(posedge out_en) begin
        if ($realtime - rise_rel_bias < LINES_CYCLES * PERIOD - 1.0)
            fail("OUT_EN before the lines step's least length");
        rise_out_en = $realtime;
    end

    always @(posedge rel_amp) begin
        if ($realtime - rise_out_en < LEG_CYCLES * PERIOD - 1.0)
            fail("REL_AMP before the leg step's least length");
        rise_rel_amp = $realtime;
    end

    // The check waits a little, so that a REL_AMP rise in the same time step is seen.
    always @(posedge ready) begin
        #0.1;
        if ($realtime - 0.1 - rise_rel_amp < AMP_CYCLES * PERIOD - 1.0)
            fail("READY before the amp step's least length");
        rise_ready = $realtime - 0.1;
    end

    // supply
    task automatic ramp_supply(input real span_ns);
        repeat (1000) begin
            #(span_ns / 1000.0);
            vdd = vdd + VDD_V / 1000.0;
        end
        vdd = VDD_V;
    endtask

    // one full wake from a PD fall: every output rises once, in order, then READY
    task automatic full_wake(input string name);
        realtime start;
        case_name = name;
        if (outputs !== 6'b0)
            fail($sformatf("outputs %b before the wake", outputs));
        start = $realtime;
        pd = 1'b0;
        fork
            begin
                wait (ready === 1'b1);
            end
            begin
                #(WAKE_LIMIT_NS);
            end
        join_any
        disable fork;
        #0.2;
        if (ready !== 1'b1)
            fail($sformatf("no READY within %.0f ns", WAKE_LIMIT_NS));
        else if (!(start < rise_en_bias && rise_en_bias < rise_rel_bias && rise_rel_bias < rise_out_en
                   && rise_out_en < rise_rel_amp && rise_rel_amp < rise_ready))
            fail("the wake skipped a step");
        #500;
    endtask

    task automatic power_down(input real hold_ns);
        pd = 1'b1;
        #1;
        if (outputs !== 6'b0)
            fail($sformatf("outputs %b 1 ns after PD", outputs));
        #(hold_ns - 1.0);
    endtask

    // PD in the middle of a step, then a full wake
    int seed = 7;

    function automatic string step_name(input int step);
        case (step)
            0: return "bias";
            1: return "lines";
            2: return "leg";
            3: return "amp";
            default: return "ready";
        endcase
    endfunction

    task automatic abort_in_step(input int step);
        real offset;
        case_name = {"PD in ", step_name(step)};
        pd = 1'b0;
        fork
            begin
                case (step)
                    0: wait (en_bias === 1'b1 && rel_bias === 1'b0);
                    1: wait (rel_bias === 1'b1 && out_en === 1'b0);
                    2: wait (out_en === 1'b1 && rel_amp === 1'b0);
                    3: wait (rel_amp === 1'b1 && ready === 1'b0);
                    default: wait (ready === 1'b1);
                endcase
            end
            begin
                #(WAKE_LIMIT_NS);
            end
        join_any
        disable fork;
        offset = $urandom(seed) % 19 + 0.5;
        seed = seed + 1;
        if (step == 2 && offset > 15.0)
            offset = 15.0;
        #(offset);
        power_down(300.0 + ($urandom(seed) % 3000));
        full_wake({"wake after PD in ", step_name(step)});
        power_down(2000.0);
    endtask

    // bias lost while READY: READY falls at once and rises again only on a valid line
    task automatic lose_bias;
        realtime lost;
        case_name = "bias lost in READY";
        if (ready !== 1'b1)
            fail("READY low before the bias loss");
        lost = $realtime;
        bias_fault = 1'b1;
        fork
            wait (ready === 1'b0);
            #(5 * PERIOD);
        join_any
        disable fork;
        if (ready !== 1'b0)
            fail("READY still high 5 cycles after the bias was lost");

        // The tap moves while the buffer is down, so the line must settle again.
        tap = TAP_V + 0.05;
        #300;
        bias_fault = 1'b0;
        fork
            wait (ready === 1'b1);
            #(WAKE_LIMIT_NS);
        join_any
        disable fork;
        if (ready !== 1'b1)
            fail("no READY after the bias came back");
        #5000;
    endtask

    // a wake that never settles: TAP out of the amplifier's reach
    task automatic never_settles;
        case_name = "TAP out of reach";
        tap = VDD_V + 0.2;
        pd = 1'b0;
        #(WAKE_LIMIT_NS);
        if (rel_amp !== 1'b1)
            fail("the wake did not reach the amp step");
        if (rise_ready > $realtime - WAKE_LIMIT_NS)
            fail("READY rose although LINE never settled");
        if (settled !== 1'b0)
            fail("the settle flag is high with TAP out of reach");
        power_down(1000.0);
        tap = TAP_V;
    endtask

    initial begin
        string start;
        if (!$value$plusargs("start=%s", start))
            start = "ramp";
        if (!$value$plusargs("seed=%d", seed))
            seed = 7;

        // power-up with PD high, then every case
        if (start == "ramp") begin
            ramp_supply(2000.0);
            #1000;
            full_wake("cold wake");
            power_down(20000.0);
            full_wake("warm wake");
            power_down(2000.0);
            for (int step = 0; step < 5; step++)
                abort_in_step(step);
            full_wake("wake before the bias loss");
            lose_bias();
            power_down(2000.0);
            tap = TAP_V;
            never_settles();
            full_wake("wake after the unsettled one");
            power_down(1.0e6);
            full_wake("wake after 1 ms of power-down");
            power_down(1000.0);
        end

        // supply already up and PD high at time zero
        else if (start == "power_down") begin
            vdd = VDD_V;
            #1000;
            full_wake("wake from PD at time zero");
            power_down(5000.0);
            full_wake("second wake");
        end

        // power-up with PD low: the wake starts on the ramp
        else if (start == "pd_low") begin
            pd = 1'b0;
            case_name = "power-up with PD low";
            ramp_supply(2000.0);
            fork
                wait (ready === 1'b1);
                #(WAKE_LIMIT_NS);
            join_any
            disable fork;
            if (ready !== 1'b1)
                fail("no READY after a power-up with PD low");
            #1000;
            power_down(5000.0);
            full_wake("wake after the PD-low power-up");
        end

        else begin
            $display("unknown start %s", start);
            failures = failures + 1;
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
