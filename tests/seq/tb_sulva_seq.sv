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

    int seeds [8] = '{11, 23, 37, 41, 53, 67, 79, 97};

    logic clk = 1'b0;
    logic pd = 1'bx;
    logic por_n = 1'bx;
    logic bias_ok = 1'b0;
    logic settled = 1'b1;
    wire en_bias, rel_bias, out_en, en_settle, rel_amp, ready;
    wire [5:0] outputs = {en_bias, rel_bias, out_en, en_settle, rel_amp, ready};

    sulva_seq dut (
        .CLK     (clk),
        .PD      (pd),
        .POR_N   (por_n),
        .BIAS_OK (bias_ok),
        .SETTLED (settled),
        .EN_BIAS (en_bias),
        .REL_BIAS(rel_bias),
        .OUT_EN  (out_en),
        .EN_SETTLE(en_settle),
        .REL_AMP (rel_amp),
        .READY   (ready)
    );

    always #HALF_PERIOD clk = ~clk;

    integer passed = 0;
    integer failed = 0;
    integer errors = 0;
    string case_name = "";

    // internal clock activity
    integer run_edges = 0;
    always @(posedge dut.clock_run) run_edges = run_edges + 1;

    task automatic error(input string message);
        errors = errors + 1;
        $display("  error in %s at %0d ns: %s", case_name, $time, message);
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
            $display("FAIL %s (%0d errors)", case_name, errors);
        end
    endtask

    // output checks, sampled mid-cycle
    logic checking = 1'b0;
    always @(negedge clk) begin
        if (checking) begin
            if ((^outputs) === 1'bx)
                error($sformatf("unknown output %b", outputs));
            else if (!(ready <= rel_amp && rel_amp <= out_en && out_en <= rel_bias && rel_bias <= en_bias
                       && rel_amp <= en_settle && en_settle <= en_bias))
                error($sformatf("outputs out of order %b", outputs));
            if ((pd || !por_n) && outputs !== 6'b000000)
                error("output high in reset");
        end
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

    // READY on the later of the amp count and a full settle run, for a flag
    // that was high from the release on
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

    // wake into the amp step and stay for the given number of cycles
    task automatic clean_wake_unsettled(input integer count);
        wait_low_phase();
        pd = 1'b0;
        cycles(RISE_REL_AMP + count);
        if (rel_amp !== 1'b1) error("REL_AMP low in the amp step");
    endtask

    // register load
    // Every flop is loaded with the given value while PD is low. The
    // reset synchroniser is loaded last, so that a low value clears the
    // registers behind it through their asynchronous reset as in silicon.
    logic [1:0] reset_value;
    logic [1:0] bias_value;
    logic [1:0] settle_value;
    logic [2:0] phase_value;
    logic [6:0] count_value;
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
        force dut.tie_high = reset_value[0];
        force dut.reset_meta = reset_value[1];
        force dut.bias_meta = bias_value[0];
        force dut.bias_ready = bias_value[1];
        force dut.settle_meta = settle_value[0];
        force dut.settle_ready = settle_value[1];
        force dut.settle_run = run_value;
        force dut.settle_on = on_value;
        force dut.phase = phase_value;
        force dut.count = count_value;
        foreach (clock_levels[i]) begin
            force dut.clock_run = clock_levels[i];
            #1;
        end
        release dut.tie_high;
        release dut.reset_meta;
        release dut.clock_run;
        release dut.bias_meta;
        release dut.bias_ready;
        release dut.settle_meta;
        release dut.settle_ready;
        release dut.settle_run;
        release dut.settle_on;
        release dut.phase;
        release dut.count;
        #1;
`endif
    endtask

    task automatic random_start(input integer seed, input integer limit);
        integer state;
        logic [31:0] value;
        state = seed;
        value = $random(state);
        // The first draw of a small seed has its low bits clear, so the second is used.
        value = $random(state);
        {on_value, run_value, settle_value, bias_value, reset_value, count_value, phase_value} = value[23:0];
        begin_case($sformatf("random start, seed %0d, phase %b, count %0d, synchronisers %b %b %b, run %0d, enable %b",
                             seed, phase_value, count_value, reset_value, bias_value, settle_value,
                             run_value, on_value));
        load_registers();
        cycles(limit);
        expect_ready_held(20);
        power_down(10);
        end_case();
    endtask

    task automatic forced_start(input logic [1:0] reset_start, input logic [1:0] bias_start,
                                input logic [2:0] phase_start, input logic [6:0] count_start,
                                input integer limit);
        reset_value = reset_start;
        bias_value = bias_start;
        settle_value = 2'b11;
        phase_value = phase_start;
        count_value = count_start;
        run_value = 6'd48;
        on_value = 1'b1;
        begin_case($sformatf("start from phase %b, count %0d, synchronisers %b %b",
                             phase_value, count_value, reset_value, bias_value));
        load_registers();
        cycles(limit);
        expect_ready_held(20);
        power_down(10);
        end_case();
    endtask

    initial begin
        // power-up
        begin_case("power-up reset, clock stopped");
        #1;
        pd = 1'b1;
        por_n = 1'b0;
        #2;
        checking = 1'b1;
        power_down(20);
        por_n = 1'b1;
        power_down(20);
        end_case();

        begin_case("POR_N low with PD low keeps everything low");
        bias_ok = 1'b1;
        por_n = 1'b0;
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
        bias_ok = 1'b1;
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
        if (rise[0] < RISE_EN_BIAS - 1 || rise[0] > RISE_EN_BIAS)
            error($sformatf("EN_BIAS rose at cycle %0d", rise[0]));
        expect_steps(-1, 1'b1);
        expect_ready_held(20);
        power_down(10);
        end_case();

        begin_case("PD during the amp step restarts the count");
        clean_wake();
        power_down(10);
        wait_low_phase();
        pd = 1'b0;
        cycles(40);
        pd = 1'b1;
        #1;
        if (outputs !== 6'b000000) error("outputs not low at PD");
        power_down(10);
        clean_wake();
        expect_ready_held(20);
        power_down(10);
        end_case();

        begin_case("PD runt during READY");
        clean_wake();
        cycles(5);
        pd = 1'b1;
        #0.3;
        pd = 1'b0;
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
        begin_case("no settle flag leaves READY low");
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

        begin_case("settle flag early does not shorten the amp step");
        settled = 1'b1;
        clean_wake();
        expect_ready_held(10);
        power_down(10);
        end_case();

        begin_case("settle flag ignored in READY");
        settled = 1'b1;
        clean_wake();
        settled = 1'b0;
        expect_ready_held(100);
        settled = 1'b1;
        power_down(10);
        end_case();

        // loss of bias
        begin_case("BIAS_OK lost in READY drops READY and restarts at bias");
        bias_ok = 1'b1;
        settled = 1'b1;
        clean_wake();
        cycles(5);
        bias_ok = 1'b0;
        begin
            integer n;
            integer fall;
            fall = -1;
            for (n = 1; n <= 3; n++) begin
                @(negedge clk);
                if (ready !== 1'b1 && fall < 0) fall = n;
            end
            #1;
            if (fall < 0) error("READY still high 3 cycles after BIAS_OK fell");
            cycles(5);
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

        begin_case("BIAS_OK lost in the amp step restarts at bias");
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

        // register values that no reset made
        forced_start(2'b11, 2'b11, 3'b100, 7'd0, 10);
        forced_start(2'b11, 2'b11, 3'b100, 7'd127, 10);
        forced_start(2'b11, 2'b11, 3'b110, 7'd127, 100);
        forced_start(2'b11, 2'b11, 3'b110, 7'd75, 220);
        forced_start(2'b11, 2'b11, 3'b010, 7'd0, 200);
        forced_start(2'b11, 2'b11, 3'b101, 7'd100, 200);
        forced_start(2'b11, 2'b00, 3'b001, 7'd3, 200);
        forced_start(2'b01, 2'b11, 3'b100, 7'd9, 200);
        forced_start(2'b10, 2'b10, 3'b110, 7'd60, 200);
        forced_start(2'b00, 2'b01, 3'b111, 7'd100, 200);
        foreach (seeds[i]) random_start(seeds[i], 220);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sulva_seq testbench failed");
        $finish;
    end

endmodule
