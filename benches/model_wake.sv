`timescale 1ns/1ps

// Wake of the model with the macro bench's timeline, for the model bench
module model_wake #(
    parameter real VDD_V = 1.2,
    parameter real SLEEP_US = 20.0,
    parameter real TAIL_NS = 1500.0,
    parameter real DC_GAIN_DB = 96.23,
    parameter real FU_MHZ = 2.698,
    parameter real SLEW_UP_V_PER_US = 0.661,
    parameter real SLEW_DOWN_V_PER_US = 0.586,
    parameter real OFFSET_MV = 0.081,
    parameter real LEAK_NA = 0.468,
    parameter real ENTRY_STEP_MV = 0.778,
    parameter real SETTLE_KICK_MV = -0.560,
    parameter real LEG_STEP_MV = 2.988,
    parameter real HELD_STEP_MV = -9.90,
    parameter real HELD_NS = 35.0,
    parameter real POR_V = 0.831,
    parameter real BIAS_OK_NS = 73.7,
    parameter real BIAS_OK_COLD_NS = 73.6,
    parameter real WINDOW_HIGH_MV = 26.0,
    parameter real WINDOW_LOW_MV = -26.0,
    parameter real SETTLE_ENTER_NS = 34.0,
    parameter real SETTLE_LEAVE_NS = 51.2,
    parameter real SETTLE_ON_NS = 14.4
);

    // macro bench timeline, at the middle of each edge
    localparam real COLD_FALL_NS = 3000.25;
    localparam real ENTRY_NS = 8000.25;
    localparam real WARM_FALL_NS = ENTRY_NS + 1000.0 * SLEEP_US;
    localparam real TRACE_FROM_NS = WARM_FALL_NS - 1000.0;
    localparam real END_NS = WARM_FALL_NS + TAIL_NS;
    localparam real MARK_NS = END_NS - 200.0;

    real vdd = 0.0;
    real tap = 0.75;
    logic clk = 1'b0;
    logic pd = 1'b1;
    wire  [8:0] unused;
    real  line;
    logic ready, rel_amp;

    sulva_model #(
        .DC_GAIN_DB        (DC_GAIN_DB),
        .FU_MHZ            (FU_MHZ),
        .SLEW_UP_V_PER_US  (SLEW_UP_V_PER_US),
        .SLEW_DOWN_V_PER_US(SLEW_DOWN_V_PER_US),
        .OFFSET_MV         (OFFSET_MV),
        .LEAK_NA           (LEAK_NA),
        .ENTRY_STEP_MV     (ENTRY_STEP_MV),
        .SETTLE_KICK_MV    (SETTLE_KICK_MV),
        .LEG_STEP_MV       (LEG_STEP_MV),
        .HELD_STEP_MV      (HELD_STEP_MV),
        .HELD_NS           (HELD_NS),
        .POR_V             (POR_V),
        .BIAS_OK_NS        (BIAS_OK_NS),
        .BIAS_OK_COLD_NS   (BIAS_OK_COLD_NS),
        .WINDOW_HIGH_MV    (WINDOW_HIGH_MV),
        .WINDOW_LOW_MV     (WINDOW_LOW_MV),
        .SETTLE_ENTER_NS   (SETTLE_ENTER_NS),
        .SETTLE_LEAVE_NS   (SETTLE_LEAVE_NS),
        .SETTLE_ON_NS      (SETTLE_ON_NS)
    ) dut (
        .vdd       (vdd),
        .tap       (tap),
        .clk       (clk),
        .pd        (pd),
        .bias_fault(1'b0),
        .line      (line),
        .ready     (ready),
        .en_bias   (unused[0]),
        .rel_bias  (unused[1]),
        .out_en    (unused[2]),
        .en_settle (unused[3]),
        .rel_amp   (rel_amp),
        .por_n     (unused[4]),
        .bias_ok   (unused[5]),
        .settled   (unused[6])
    );

    // 50 MHz, first rising edge at 10 ns
    initial begin
        #10.25;
        forever begin
            clk = 1'b1;
            #10.0;
            clk = 1'b0;
            #10.0;
        end
    end

    // supply ramp over 2 us
    initial begin
        repeat (2000) begin
            #1.0;
            vdd = vdd + VDD_V / 2000.0;
        end
        vdd = VDD_V;
    end

    // PD
    real line_entry;
    real line_fall;
    real rel_warm = -1.0;
    initial begin
        #(COLD_FALL_NS) pd = 1'b0;
        #(ENTRY_NS - COLD_FALL_NS - 1.0) line_entry = line;
        #1.0 pd = 1'b1;
        #(WARM_FALL_NS - ENTRY_NS) begin
            line_fall = line;
            pd = 1'b0;
        end
    end

    always @(posedge rel_amp)
        if ($realtime > WARM_FALL_NS)
            rel_warm = $realtime;

    // trace for the wake measures, times from the start of the trace
    integer trace;
    string trace_name;
    initial begin
        if (!$value$plusargs("trace=%s", trace_name)) begin
            $display("model_error: no +trace=FILE");
            $finish;
        end
        trace = $fopen(trace_name, "w");
        if (trace == 0) begin
            $display("model_error: cannot write %s", trace_name);
            $finish;
        end
        #(TRACE_FROM_NS);
        while ($realtime <= END_NS + 0.5) begin
            $fdisplay(trace, "%.6e %.9f %.4f %.4f %.4f %.4f", 1.0e-9 * ($realtime - TRACE_FROM_NS), line,
                      pd ? VDD_V : 0.0, rel_amp ? VDD_V : 0.0, ready ? VDD_V : 0.0,
                      ($realtime >= MARK_NS) ? VDD_V : 0.0);
            #1.0;
        end
        $fclose(trace);
        if (rel_warm < 0.0)
            $display("model_error: no rel_amp on the warm wake");
        else begin
            $display("model_wake_delay_ns = %.2f", rel_warm - WARM_FALL_NS);
            $display("model_droop_mv = %.4f", 1.0e3 * (line_fall - line_entry));
            $display("model_final_v = %.6f", line);
        end
        $finish;
    end

endmodule
