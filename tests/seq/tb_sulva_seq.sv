`timescale 1ns/1ps

// Self-checking testbench of sulva_seq, RTL or gate netlist (GATE_LEVEL)
module tb_sulva_seq;

    // expected rise, in CLK cycles after a clean PD release
    localparam integer RISE_EN_BIAS  = 3;
    localparam integer RISE_REL_BIAS = 7;
    localparam integer RISE_OUT_EN   = 11;
    localparam integer RISE_REL_AMP  = 12;
    localparam integer AMP_MIN       = 19;
    localparam integer SETTLE_RUN    = 48;
    // With the settle flag high from the release, the run is full
    // SETTLE_RUN + 2 edges after the bias step begins, later than the amp
    // count, so READY waits for the run.
    localparam integer RUN_FULL_AFTER_BIAS = SETTLE_RUN + 2;
    localparam integer RISE_READY    = (RISE_REL_AMP + AMP_MIN > RISE_EN_BIAS + RUN_FULL_AFTER_BIAS)
                                       ? RISE_REL_AMP + AMP_MIN : RISE_EN_BIAS + RUN_FULL_AFTER_BIAS;
    localparam integer HALF_PERIOD   = 10;

    // step codes and the outputs that each one decodes to
    logic [4:0] codes [6] = '{5'b00000, 5'b00001, 5'b00011, 5'b00111, 5'b01111, 5'b11111};
    // {EN_BIAS, REL_BIAS, OUT_EN, EN_SETTLE, REL_AMP, READY}, EN_SETTLE as set in a wake
    logic [5:0] step_outputs [6] = '{6'b000000, 6'b100000, 6'b110100, 6'b111100,
                                       6'b111110, 6'b111111};
    string step_names [6] = '{"sync", "bias", "lines", "leg", "amp", "ready"};
    // first CLK edge of each step in a clean wake with both flags high
    integer step_edges [6] = '{1, RISE_EN_BIAS, RISE_REL_BIAS, RISE_OUT_EN, RISE_REL_AMP, RISE_READY};

    int seeds [4] = '{11, 23, 37, 41};

    // Power-down from time zero: the first case reads the outputs after it.
    logic clk = 1'b0;
    logic clock_on = 1'b1;
    logic pd = 1'b1;
    logic por_n = 1'b1;
    logic bias_ok = 1'b1;
    logic settled = 1'b1;
    wire en_bias, rel_bias, out_en, en_settle, rel_amp, ready;
    wire [5:0] outputs = {en_bias, rel_bias, out_en, en_settle, rel_amp, ready};

    sulva_seq dut (
        .CLK      (clk),
        .PD       (pd),
        .POR_N    (por_n),
        .BIAS_OK  (bias_ok),
        .SETTLED  (settled),
        .EN_BIAS  (en_bias),
        .REL_BIAS (rel_bias),
        .OUT_EN   (out_en),
        .EN_SETTLE(en_settle),
        .REL_AMP  (rel_amp),
        .READY    (ready)
    );

    always begin
        #HALF_PERIOD;
        if (clock_on) clk = ~clk;
    end

    integer passed = 0;
    integer failed = 0;
    integer errors = 0;
    integer reset_unknowns = 0;
    string case_name = "time zero";
    string failed_cases [$];

    // internal clock activity
    integer run_edges = 0;
    always @(posedge dut.clock_run) run_edges = run_edges + 1;

    task automatic error(input string message);
        errors = errors + 1;
        if (errors <= 5)
            $display("  error in %s at %0t ns: %s", case_name, $time, message);
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        errors = 0;
    endtask

    task automatic end_case;
        if (errors == 0) begin
            passed = passed + 1;
            $display("PASS %s", case_name);
        end else begin
            failed = failed + 1;
            failed_cases.push_back(case_name);
            $display("FAIL %s (%0d errors)", case_name, errors);
        end
    endtask

    // unknown monitor, on from time zero
    // Every output change after time zero and every half cycle is checked, so
    // an unknown cannot hide between samples.
    always @(outputs)
        if ($time > 0 && $isunknown(outputs))
            error($sformatf("unknown output %b", outputs));

    always @(clk)
        if ($time > 0 && $isunknown(outputs))
            error($sformatf("unknown output %b at a CLK edge", outputs));

    // order and reset checks, sampled mid-cycle
    logic checking = 1'b1;
    always @(negedge clk) begin
        if (checking && !$isunknown(outputs)) begin
            if (!(ready <= rel_amp && rel_amp <= out_en && out_en <= rel_bias && rel_bias <= en_bias
                  && rel_amp <= en_settle && en_settle <= en_bias))
                error($sformatf("outputs out of order %b", outputs));
        end
        if ((pd || !por_n) && outputs !== 6'b000000)
            error("output high in power-down");
    end

    task automatic wait_low_phase;
        @(negedge clk);
        #1;
    endtask

    task automatic cycles(input integer count);
        repeat (count) @(negedge clk);
        #1;
    endtask

    task automatic power_down(input integer count);
        integer edges_before;
        wait_low_phase();
        pd = 1'b1;
        #1;
        edges_before = run_edges;
        cycles(count);
        if (run_edges != edges_before)
            error($sformatf("clock ran %0d edges in power-down", run_edges - edges_before));
        if (outputs !== 6'b000000)
            error("outputs not low in power-down");
    endtask

    // rise of each output, in CLK rising edges after the call
    // order: EN_BIAS, REL_BIAS, OUT_EN, REL_AMP, READY, EN_SETTLE
    integer rise [0:5];
    task automatic measure(input integer limit);
        integer n;
        logic [5:0] sample;
        for (int i = 0; i < 6; i++) rise[i] = -1;
        for (n = 1; n <= limit; n++) begin
            @(negedge clk);
            sample = {en_bias, rel_bias, out_en, rel_amp, ready, en_settle};
            for (int i = 0; i < 6; i++) begin
                if (sample[5 - i] === 1'b1 && rise[i] < 0) rise[i] = n;
                if (sample[5 - i] !== 1'b1 && rise[i] >= 0)
                    error($sformatf("output %0d fell at cycle %0d", i, n));
            end
        end
        #1;
    endtask

    function automatic integer expected_ready(input integer bias_rise, input integer amp_rise);
        if (amp_rise + AMP_MIN > bias_rise + RUN_FULL_AFTER_BIAS)
            return amp_rise + AMP_MIN;
        return bias_rise + RUN_FULL_AFTER_BIAS;
    endfunction

    task automatic expect_steps(input integer first, input logic bias_timed);
        if (first >= 0 && rise[0] != first)
            error($sformatf("EN_BIAS rose at cycle %0d, expected %0d", rise[0], first));
        if (rise[0] < 0 || rise[1] < 0
            || (bias_timed && rise[1] - rise[0] != RISE_REL_BIAS - RISE_EN_BIAS))
            error($sformatf("bias step lasted %0d cycles", rise[1] - rise[0]));
        if (rise[1] < 0 || rise[2] - rise[1] != RISE_OUT_EN - RISE_REL_BIAS)
            error($sformatf("lines step lasted %0d cycles", rise[2] - rise[1]));
        if (rise[2] < 0 || rise[3] - rise[2] != RISE_REL_AMP - RISE_OUT_EN)
            error($sformatf("leg step lasted %0d cycles", rise[3] - rise[2]));
        if (rise[3] < 0 || rise[4] != expected_ready(rise[0], rise[3]))
            error($sformatf("amp step lasted %0d cycles, expected %0d", rise[4] - rise[3],
                            expected_ready(rise[0], rise[3]) - rise[3]));
        if (rise[5] != rise[1])
            error($sformatf("EN_SETTLE rose at cycle %0d, REL_BIAS at %0d", rise[5], rise[1]));
    endtask

    // The clock must keep running in READY, because READY watches BIAS_OK.
    task automatic expect_ready_held(input integer count);
        integer edges_before;
        edges_before = run_edges;
        cycles(count);
        if (outputs !== 6'b111111)
            error($sformatf("final outputs %b", outputs));
        if (run_edges - edges_before != count)
            error($sformatf("clock ran %0d edges in %0d cycles of READY", run_edges - edges_before, count));
    endtask

    task automatic clean_wake;
        wait_low_phase();
        pd = 1'b0;
        measure(RISE_READY + 5);
        expect_steps(RISE_EN_BIAS, 1'b1);
    endtask

    // wake and stop in the given step, in the low phase of CLK
    task automatic wake_to_step(input integer step);
        wait_low_phase();
        pd = 1'b0;
        cycles(step_edges[step]);
        if (outputs !== step_outputs[step])
            error($sformatf("outputs %b in step %s", outputs, step_names[step]));
    endtask

    // wake into the amp step and stay for the given number of cycles
    task automatic clean_wake_unsettled(input integer count);
        wait_low_phase();
        pd = 1'b0;
        cycles(RISE_REL_AMP + count);
        if (rel_amp !== 1'b1) error("REL_AMP low in the amp step");
    endtask

    // partial reset of the step register
    // The chosen bits are cleared through hierarchical references with the
    // clock stopped: the RTL register is written, and in the gate netlist
    // the reset of each chosen flop is forced inside the kit cell.
    logic [4:0] step_deposit;

    task automatic clear_step_bits(input logic [4:0] mask);
`ifdef GATE_LEVEL
        `include "gate_clear.svh"
`else
        step_deposit = dut.step & ~mask;
        force dut.step = step_deposit;
        #0.1;
        release dut.step;
`endif
        #0.1;
    endtask

    function automatic logic [4:0] read_step;
`ifdef GATE_LEVEL
        `include "gate_step.svh"
`else
        return dut.step;
`endif
    endfunction

    // register load
    // Every flop is loaded with the given value while PD is low. The
    // reset synchroniser is loaded last, so that a low value clears the
    // registers behind it through their asynchronous reset as in silicon.
    logic [1:0] reset_value;
    logic [1:0] bias_value;
    logic [1:0] settle_value;
    logic [4:0] step_value;
    logic [4:0] count_value;
    logic [5:0] run_value;
    logic on_value;
    logic clock_levels [5] = '{1'b0, 1'b1, 1'b0, 1'b1, 1'b0};

    task load_registers;
        wait_low_phase();
        pd = 1'b0;
        #1;
`ifdef GATE_LEVEL
        `include "gate_load.svh"
`else
        // The reset synchroniser is two kit flops, loaded through their D
        // nets and two forced clock edges as in the gate netlist.
        force dut.u_aon_reset_meta.D = reset_value[0];
        force dut.reset_meta = reset_value[1];
        force dut.bias_meta = bias_value[0];
        force dut.bias_ready = bias_value[1];
        force dut.settle_meta = settle_value[0];
        force dut.settle_ready = settle_value[1];
        force dut.settle_run = run_value;
        force dut.settle_on = on_value;
        force dut.step = step_value;
        force dut.count = count_value;
        foreach (clock_levels[i]) begin
            force dut.clock_run = clock_levels[i];
            #1;
        end
        release dut.u_aon_reset_meta.D;
        release dut.reset_meta;
        release dut.clock_run;
        release dut.bias_meta;
        release dut.bias_ready;
        release dut.settle_meta;
        release dut.settle_ready;
        release dut.settle_run;
        release dut.settle_on;
        release dut.step;
        release dut.count;
        #1;
`endif
    endtask

    task automatic random_start(input logic [4:0] code, input integer seed, input integer limit);
        integer state;
        logic [31:0] value;
        state = seed * 64 + code;
        value = $random(state);
        value = $random(state);
        step_value = code;
        {on_value, run_value, settle_value, bias_value, reset_value, count_value} = value[18:0];
        begin_case($sformatf("random start, step %b, seed %0d, count %0d, synchronisers %b %b %b, run %0d, enable %b",
                             code, seed, count_value, reset_value, bias_value, settle_value,
                             run_value, on_value));
        // A state that no reset made may decode EN_SETTLE out of order until
        // the register has passed the bias step.
        checking = 1'b0;
        load_registers();
        cycles(limit);
        checking = 1'b1;
        expect_ready_held(20);
        power_down(10);
        end_case();
    endtask

    // outputs of the step below the first clear bit
    function automatic logic [5:0] prefix_outputs(input logic [4:0] code, input logic settle_set);
        integer length;
        logic [5:0] result;
        length = 0;
        while (length < 5 && code[length]) length++;
        result = step_outputs[length];
        result[2] = settle_set && code[0];
        return result;
    endfunction

    task automatic partial_reset(input integer step, input logic [4:0] mask);
        logic [4:0] cleared;
        logic [5:0] expected;
        begin_case($sformatf("clear %b of the %s code %b", mask, step_names[step], codes[step]));
        wake_to_step(step);
        clock_on = 1'b0;
        #(4 * HALF_PERIOD);
        clear_step_bits(mask);
        cleared = read_step();
        if (cleared !== (codes[step] & ~mask))
            error($sformatf("step register %b after the clear, expected %b", cleared, codes[step] & ~mask));
        expected = prefix_outputs(cleared, en_settle);
        if (outputs !== expected)
            error($sformatf("outputs %b after the clear, expected %b", outputs, expected));
        if (ready !== (cleared == 5'b11111))
            error("READY does not follow the ready code");
        clock_on = 1'b1;
        cycles(RISE_READY + 10);
        expect_ready_held(10);
        power_down(10);
        end_case();
    endtask

    // PD during a step of a wake, for a few cycles or as a runt
    task automatic pd_in_step(input integer step, input logic runt);
        begin_case($sformatf("PD %s in the %s step", runt ? "runt of 0.3 ns" : "for 5 cycles", step_names[step]));
        wake_to_step(step);
        pd = 1'b1;
        #0.3;
        if (outputs !== 6'b000000) error("outputs not low at PD");
        if (runt)
            pd = 1'b0;
        else
            power_down(5);
        if (runt) begin
            measure(RISE_READY + 5);
            if (rise[0] < 0 || rise[4] < 0)
                error("no full wake after the runt");
            else if (rise[4] - rise[0] != RISE_READY - RISE_EN_BIAS)
                error($sformatf("wake after the runt took %0d cycles from EN_BIAS to READY", rise[4] - rise[0]));
        end else begin
            clean_wake();
        end
        expect_ready_held(10);
        power_down(10);
        end_case();
    endtask

    string start_mode;

    initial begin
        if (!$value$plusargs("start=%s", start_mode)) start_mode = "pd";

        // reset at time zero
        if (start_mode == "por") begin
            pd = 1'b0;
            por_n = 1'b0;
        end
        begin_case($sformatf("reset at time zero (%s)", start_mode == "por" ? "POR_N low, PD low" : "PD high"));
        #1;
        for (int i = 0; i < 6; i++)
            if ($isunknown(outputs[i])) reset_unknowns = reset_unknowns + 1;
        if (outputs !== 6'b000000) error($sformatf("outputs %b after reset", outputs));
        begin
            integer edges_before;
            edges_before = run_edges;
            cycles(20);
            if (run_edges != edges_before) error("clock ran in reset");
        end
        if (start_mode == "por") begin
            wait_low_phase();
            por_n = 1'b1;
            measure(RISE_READY + 5);
            expect_steps(RISE_EN_BIAS, 1'b1);
            expect_ready_held(20);
            power_down(10);
            end_case();
            $display("reset_unknowns = %0d", reset_unknowns);
            $display("%0d passed, %0d failed", passed, failed);
            $finish;
        end
        end_case();

        begin_case("POR_N low with PD low keeps everything low");
        por_n = 1'b0;
        #5;
        wait_low_phase();
        pd = 1'b0;
        begin
            integer edges_before;
            edges_before = run_edges;
            cycles(20);
            if (run_edges != edges_before) error("clock ran with POR_N low");
            if (outputs !== 6'b000000) error("outputs not low");
        end
        wait_low_phase();
        por_n = 1'b1;
        measure(RISE_READY + 5);
        expect_steps(RISE_EN_BIAS, 1'b1);
        power_down(10);
        end_case();

        // normal wakes
        begin_case("wake with BIAS_OK high");
        clean_wake();
        expect_ready_held(200);
        power_down(50);
        end_case();

        begin_case("second wake has the full count");
        clean_wake();
        expect_ready_held(20);
        power_down(10);
        end_case();

        begin_case("wake with BIAS_OK late");
        bias_ok = 1'b0;
        wait_low_phase();
        pd = 1'b0;
        fork
            begin
                cycles(30);
                bias_ok = 1'b1;
            end
            measure(30 + RISE_READY);
        join
        if (rise[1] < 32 || rise[1] > 34)
            error($sformatf("REL_BIAS rose at cycle %0d with BIAS_OK at 30", rise[1]));
        expect_steps(RISE_EN_BIAS, 1'b0);
        expect_ready_held(20);
        power_down(10);
        end_case();

        begin_case("no BIAS_OK holds the bias step");
        bias_ok = 1'b0;
        wait_low_phase();
        pd = 1'b0;
        cycles(300);
        if (outputs !== 6'b100000)
            error($sformatf("outputs %b without BIAS_OK", outputs));
        bias_ok = 1'b1;
        measure(RISE_READY);
        if (rise[4] < 0) error("no READY after BIAS_OK");
        power_down(10);
        end_case();

        begin_case("runt first edge at PD release");
        @(posedge clk);
        #(HALF_PERIOD - 1);
        pd = 1'b0;
        measure(RISE_READY + 5);
        if (rise[0] < RISE_EN_BIAS || rise[0] > RISE_EN_BIAS + 1)
            error($sformatf("EN_BIAS rose at cycle %0d", rise[0]));
        expect_steps(-1, 1'b1);
        expect_ready_held(20);
        power_down(10);
        end_case();

        // PD during each step of a wake
        for (int step = 0; step < 6; step++) begin
            pd_in_step(step, 1'b0);
            pd_in_step(step, 1'b1);
        end

        begin_case("PD runt while CLK is high in READY");
        clean_wake();
        @(posedge clk);
        #2;
        pd = 1'b1;
        #0.3;
        pd = 1'b0;
        cycles(1);
        if (outputs !== 6'b000000 && outputs !== 6'b111111)
            error($sformatf("outputs %b after the runt", outputs));
        cycles(RISE_READY + 5);
        expect_ready_held(20);
        power_down(10);
        end_case();

        begin_case("POR_N pulse during READY");
        clean_wake();
        cycles(5);
        por_n = 1'b0;
        #5;
        if (outputs !== 6'b000000) error("outputs not low at POR_N");
        por_n = 1'b1;
        measure(RISE_READY + 5);
        expect_steps(-1, 1'b1);
        expect_ready_held(20);
        power_down(10);
        end_case();

        // settle flag
        begin_case("wake that never settles leaves READY low");
        settled = 1'b0;
        clean_wake_unsettled(600);
        if (outputs !== 6'b111110)
            error($sformatf("outputs %b after 600 cycles without the settle flag", outputs));
        settled = 1'b1;
        measure(SETTLE_RUN + 4);
        if (rise[4] < SETTLE_RUN + 1 || rise[4] > SETTLE_RUN + 3)
            error($sformatf("READY rose %0d cycles after the settle flag", rise[4]));
        power_down(10);
        end_case();

        begin_case("settle flag that keeps dropping leaves READY low");
        settled = 1'b0;
        wait_low_phase();
        pd = 1'b0;
        for (int n = 0; n < 20; n++) begin
            settled = 1'b1;
            cycles(SETTLE_RUN - 5);
            settled = 1'b0;
            cycles(1);
        end
        if (ready !== 1'b0 || rel_amp !== 1'b1)
            error($sformatf("outputs %b with a flag that drops every %0d cycles", outputs, SETTLE_RUN - 4));
        settled = 1'b1;
        power_down(10);
        end_case();

        begin_case("late settle flag sets READY, a drop restarts the run");
        settled = 1'b0;
        clean_wake_unsettled(RISE_READY + 20);
        settled = 1'b1;
        cycles(10);
        settled = 1'b0;
        cycles(1);
        settled = 1'b1;
        measure(SETTLE_RUN + 4);
        if (rise[4] < SETTLE_RUN + 1 || rise[4] > SETTLE_RUN + 3)
            error($sformatf("READY rose %0d cycles after the flag returned", rise[4]));
        power_down(10);
        end_case();

        begin_case("settle flag ignored in READY");
        clean_wake();
        settled = 1'b0;
        expect_ready_held(100);
        settled = 1'b1;
        power_down(10);
        end_case();

        // loss of bias
        begin_case("BIAS_OK lost in READY drops READY and walks back to bias");
        clean_wake();
        cycles(5);
        bias_ok = 1'b0;
        begin
            integer fall [4];
            logic [3:0] sample;
            foreach (fall[i]) fall[i] = -1;
            for (int n = 1; n <= 9; n++) begin
                @(negedge clk);
                sample = {ready, rel_amp, out_en, rel_bias};
                foreach (fall[i])
                    if (sample[3 - i] !== 1'b1 && fall[i] < 0) fall[i] = n;
            end
            #1;
            if (fall[0] != 4)
                error($sformatf("READY fell %0d cycles after BIAS_OK, expected 4", fall[0]));
            for (int i = 1; i < 4; i++)
                if (fall[i] != fall[0] + i)
                    error($sformatf("output %0d of READY, REL_AMP, OUT_EN, REL_BIAS fell at cycle %0d", i, fall[i]));
            if (outputs !== 6'b100100)
                error($sformatf("outputs %b with BIAS_OK lost", outputs));
        end
        cycles(50);
        if (outputs !== 6'b100100)
            error($sformatf("outputs %b after 50 cycles without BIAS_OK", outputs));
        bias_ok = 1'b1;
        measure(RISE_READY);
        if (rise[1] < 2 || rise[1] > 4)
            error($sformatf("REL_BIAS rose %0d cycles after BIAS_OK returned", rise[1]));
        if (rise[4] < 0 || rise[4] - rise[3] != AMP_MIN)
            error($sformatf("amp step after the restart lasted %0d cycles", rise[4] - rise[3]));
        expect_ready_held(10);
        power_down(10);
        end_case();

        begin_case("BIAS_OK low for one sample in READY is ignored");
        clean_wake();
        bias_ok = 1'b0;
        cycles(1);
        bias_ok = 1'b1;
        expect_ready_held(10);
        power_down(10);
        end_case();

        begin_case("BIAS_OK lost in the amp step walks back to bias");
        clean_wake_unsettled(40);
        bias_ok = 1'b0;
        cycles(8);
        if (outputs !== 6'b100100)
            error($sformatf("outputs %b after BIAS_OK fell in amp", outputs));
        bias_ok = 1'b1;
        measure(RISE_READY);
        if (rise[4] < 0) error("no READY after BIAS_OK returned");
        expect_ready_held(10);
        power_down(10);
        end_case();

        // every subset of bits of every code
        for (int step = 1; step < 6; step++)
            for (int mask = 1; mask < 32; mask++)
                if ((mask & ~codes[step]) == 0)
                    partial_reset(step, mask[4:0]);

        // seeded random start states in every step code
        for (int code = 0; code < 32; code++)
            foreach (seeds[i]) random_start(code[4:0], seeds[i], 100);

        $display("reset_unknowns = %0d", reset_unknowns);
        foreach (failed_cases[i]) $display("missed: %s", failed_cases[i]);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
