`timescale 1ns/1ps

// Timed real-number model of the SULVA macro. The amplifier, the bias and the settle detector
// are behavioural, with parameters fitted per corner by the model bench, and the wake sequencer
// is the RTL itself on the kit's cells. bias_fault stops the bias core from outside, for the
// benches that test a loss of bias.
module sulva_model #(
    // defaults: the first model bench fit at typical, before the fit had a wake of its own;
    // runs/model.log holds the current one, which the model bench passes in full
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
) (
    input  real  vdd,
    input  real  tap,
    input  logic clk,
    input  logic pd,
    input  logic bias_fault,
    output real  line,
    output logic ready,
    output logic en_bias,
    output logic rel_bias,
    output logic out_en,
    output logic en_settle,
    output logic rel_amp,
    output logic por_n,
    output logic bias_ok,
    output logic settled
);

    sulva_bias_model #(
        .POR_V          (POR_V),
        .BIAS_OK_NS     (BIAS_OK_NS),
        .BIAS_OK_COLD_NS(BIAS_OK_COLD_NS)
    ) bias (
        .vdd    (vdd),
        .en_bias(en_bias),
        .fault  (bias_fault),
        .por_n  (por_n),
        .bias_ok(bias_ok)
    );

    sulva_amp_model #(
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
        .HELD_NS           (HELD_NS)
    ) amp (
        .vdd      (vdd),
        .tap      (tap),
        .biased   (bias_ok),
        .out_en   (out_en),
        .rel_amp  (rel_amp),
        .en_settle(en_settle),
        .line     (line)
    );

    sulva_settle_model #(
        .HIGH_MV (WINDOW_HIGH_MV),
        .LOW_MV  (WINDOW_LOW_MV),
        .ENTER_NS(SETTLE_ENTER_NS),
        .LEAVE_NS(SETTLE_LEAVE_NS),
        .ON_NS   (SETTLE_ON_NS)
    ) settle (
        .line     (line),
        .tap      (tap),
        .en_settle(en_settle),
        .settled  (settled)
    );

    sulva_seq seq (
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

endmodule
