`timescale 1ns/1ps

// Wake sequencer of SULVA. PD sets an always-on latch that only PD seen low
// through a chain of kit delay cells clears, so every power-down that reaches
// the flops, the clock stop gate and the header lasts at least that delay.
// After the release one step register, in codes whose bits are only ever added
// on the way up, walks the macro from bias start to amplifier release, and
// READY follows once AMP_MIN cycles have passed and the settle flag has been
// high for SETTLE_RUN cycles in a row. Cells named u_aon_* run from VDD and all
// others from a supply that a PMOS header cuts in power-down.
module sulva_seq #(
    // Least number of cycles in amp. READY comes at least 0.60 us after PD
    // falls, 24% over the slowest warm wake measured on the extracted core
    // (the sequencer design note lists the runs).
    parameter int AMP_MIN = 19,
    // Cycles of settle flag in a row before READY. The cold wake at slow_cold
    // rings inside the window before it is within 1 mV, and with the drawn
    // core 32 cycles raised READY early in mismatch samples.
    parameter int SETTLE_RUN = 48
) (
    input  logic CLK,
    input  logic PD,
    input  logic POR_N,
    input  logic BIAS_OK,
    input  logic SETTLED,
    output logic EN_BIAS,
    output logic REL_BIAS,
    output logic OUT_EN,
    output logic EN_SETTLE,
    output logic REL_AMP,
    output logic READY
);

    // step codes
    // A step sets one more bit than the step before it, so clearing any bits
    // of a code never makes a later step, and READY needs every bit.
    localparam logic [4:0] STEP_SYNC  = 5'b00000;
    localparam logic [4:0] STEP_BIAS  = 5'b00001;
    localparam logic [4:0] STEP_LINES = 5'b00011;
    localparam logic [4:0] STEP_LEG   = 5'b00111;
    localparam logic [4:0] STEP_AMP   = 5'b01111;
    localparam logic [4:0] STEP_READY = 5'b11111;

    localparam int COUNT_BITS = $clog2(AMP_MIN + 1);
    localparam logic [COUNT_BITS-1:0] BIAS_LAST  = 3;
    localparam logic [COUNT_BITS-1:0] LINES_LAST = 3;
    localparam logic [COUNT_BITS-1:0] AMP_LAST   = AMP_MIN - 1;
    localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;
    localparam int RUN_BITS = $clog2(SETTLE_RUN + 1);
    localparam logic [RUN_BITS-1:0] RUN_FULL = SETTLE_RUN;

    wire tie_high;
    wire sleep_request;
    wire hold;
    wire hold_low;
    wire clear_n;
    wire header_off;
    wire clock_run;
    wire reset_n;
    wire reset_meta;
    wire reset_release;
    logic bias_meta;
    logic bias_ready;
    logic bias_held;
    logic settle_meta;
    logic settle_ready;
    logic settle_on;
    logic [RUN_BITS-1:0] settle_run;
    logic [4:0] step;
    logic [4:0] step_next;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic bias_good;
    logic bias_lost;
    logic amp_done;

    // power-down latch, always on
    (* keep *) sg13g2_tiehi u_aon_tie (
        .L_HI(tie_high)
    );

    (* keep *) sg13g2_nand2b_1 u_aon_request (
        .Y  (sleep_request),
        .A_N(PD),
        .B  (POR_N)
    );

    (* keep *) sg13g2_dlhrq_1 u_aon_latch (
        .Q      (hold),
        .D      (tie_high),
        .GATE   (sleep_request),
        .RESET_B(clear_n)
    );

    // release delay
    // The chain input is low while PD is high and the chain is empty while
    // the latch is clear, so a runt that sets the latch holds it for the whole
    // chain delay, several times the flops' reset width of 77 to 166 ps. A
    // runt within one chain delay after a release can come out short, but the
    // reset synchroniser is still low then and holds everything behind it.
    wire [4:1] hold_delay;

    (* keep *) sg13g2_nor2b_1 u_aon_hold_low (
        .Y  (hold_low),
        .A  (sleep_request),
        .B_N(hold)
    );

    (* keep *) sg13g2_dlygate4sd3_1 u_aon_delay_1 (.X(hold_delay[1]), .A(hold_low));
    (* keep *) sg13g2_dlygate4sd3_1 u_aon_delay_2 (.X(hold_delay[2]), .A(hold_delay[1]));
    (* keep *) sg13g2_dlygate4sd3_1 u_aon_delay_3 (.X(hold_delay[3]), .A(hold_delay[2]));
    (* keep *) sg13g2_dlygate4sd3_1 u_aon_delay_4 (.X(hold_delay[4]), .A(hold_delay[3]));

    (* keep *) sg13g2_nand2b_1 u_aon_clear (
        .Y  (clear_n),
        .A_N(sleep_request),
        .B  (hold_delay[4])
    );

    // clock stop, header drive and reset
    // CLK drives a transistor gate of the stop gate directly. A cell that
    // inverts CLK internally would switch on VDD at 50 MHz in power-down.
    wire clock_stop_n;

    (* keep *) sg13g2_nand2b_1 u_aon_clock_stop (
        .Y  (clock_stop_n),
        .A_N(hold),
        .B  (CLK)
    );

    (* keep *) sg13g2_inv_1 u_aon_clock_run (
        .Y(clock_run),
        .A(clock_stop_n)
    );

    (* keep *) sg13g2_buf_2 u_aon_header (
        .X(header_off),
        .A(hold)
    );

    (* keep *) sg13g2_inv_1 u_aon_reset (
        .Y(reset_n),
        .A(hold)
    );

    // reset synchroniser, always on
    // It holds everything behind the header in reset for two edges after the
    // latch clears, long after VDDS has come up, so no flop there starts from
    // the state it powered up in.
    (* keep *) sg13g2_dfrbpq_1 u_aon_reset_meta (
        .Q      (reset_meta),
        .CLK    (clock_run),
        .D      (tie_high),
        .RESET_B(reset_n)
    );

    (* keep *) sg13g2_dfrbpq_1 u_aon_reset_release (
        .Q      (reset_release),
        .CLK    (clock_run),
        .D      (reset_meta),
        .RESET_B(reset_n)
    );

    // input buffers, always on
    // BIAS_OK and SETTLED come from weak analog drivers. Loading them with
    // flops on vdds coupled the switched rail back into the bias start-up,
    // and the standby testbench stopped there, so each goes through a buffer.
    wire bias_in;
    wire settle_in;

    (* keep *) sg13g2_buf_1 u_aon_bias_buf (
        .X(bias_in),
        .A(BIAS_OK)
    );

    (* keep *) sg13g2_buf_1 u_aon_settle_buf (
        .X(settle_in),
        .A(SETTLED)
    );

    // input synchronisers
    always_ff @(posedge clock_run or negedge reset_release) begin
        if (!reset_release) begin
            bias_meta    <= 1'b0;
            bias_ready   <= 1'b0;
            bias_held    <= 1'b0;
            settle_meta  <= 1'b0;
            settle_ready <= 1'b0;
        end else begin
            bias_meta    <= bias_in;
            bias_ready   <= bias_meta;
            bias_held    <= bias_ready;
            settle_meta  <= settle_in;
            settle_ready <= settle_meta;
        end
    end

    // settle run length, saturating
    always_ff @(posedge clock_run or negedge reset_release) begin
        if (!reset_release)
            settle_run <= '0;
        else if (!settle_ready)
            settle_run <= '0;
        else if (settle_run != RUN_FULL)
            settle_run <= settle_run + 1'b1;
    end

    // next step
    // BIAS_OK counts as gained or lost after two equal samples. A loss walks
    // back one step a cycle, so each edge drops one output, READY first. A
    // code with a gap (only a partial reset makes one) first falls to the
    // step below the gap, with every change a fall.
    assign bias_good = bias_ready && bias_held;
    assign bias_lost = !bias_ready && !bias_held;
    assign amp_done = (count >= AMP_LAST) && (settle_run == RUN_FULL);

    always_comb begin
        case (step)
            STEP_SYNC:  step_next = STEP_BIAS;
            STEP_BIAS:  step_next = (count >= BIAS_LAST && bias_good) ? STEP_LINES : STEP_BIAS;
            STEP_LINES: step_next = bias_lost ? STEP_BIAS
                                  : (count >= LINES_LAST) ? STEP_LEG : STEP_LINES;
            STEP_LEG:   step_next = bias_lost ? STEP_LINES : STEP_AMP;
            STEP_AMP:   step_next = bias_lost ? STEP_LEG
                                  : amp_done ? STEP_READY : STEP_AMP;
            STEP_READY: step_next = bias_lost ? STEP_AMP : STEP_READY;
            default: begin
                step_next = STEP_SYNC;
                for (int bit_index = 0; bit_index < 5; bit_index++)
                    if (step[bit_index] && step_next == (5'b00001 << bit_index) - 5'b00001)
                        step_next[bit_index] = 1'b1;
            end
        endcase
        if (step_next != step)
            count_next = '0;
        else if (count == COUNT_FULL)
            count_next = count;
        else
            count_next = count + 1'b1;
    end

    always_ff @(posedge clock_run or negedge reset_release) begin
        if (!reset_release) begin
            step  <= STEP_SYNC;
            count <= '0;
        end else begin
            step  <= step_next;
            count <= count_next;
        end
    end

    // detector enable, set with the lines step and held until PD
    // It stays on through a loss of bias, because turning the detector off
    // kicks TAP by a few mV. In the lines step the output legs are still open
    // and n1 and n2 held, so the turn-on kick has decayed before the legs close.
    always_ff @(posedge clock_run or negedge reset_release) begin
        if (!reset_release)
            settle_on <= 1'b0;
        else if (step_next[1] && step_next[0])
            settle_on <= 1'b1;
    end

    // output decode
    // Each output is the AND of its step bit and every bit below it, in a
    // chain where each bit has one path to each output, so a step change
    // flips one input of each decode and cannot glitch it. The always-on
    // output gates are forced low by reset_release, which the latch clears at
    // once, so the outputs stay driven while VDDS is off.
    wire [4:1] prefix;

    (* keep *) sg13g2_and2_1 u_decode_lines (.X(prefix[1]), .A(step[0]), .B(step[1]));
    (* keep *) sg13g2_and2_1 u_decode_leg (.X(prefix[2]), .A(prefix[1]), .B(step[2]));
    (* keep *) sg13g2_and2_1 u_decode_amp (.X(prefix[3]), .A(prefix[2]), .B(step[3]));
    (* keep *) sg13g2_and2_1 u_decode_ready (.X(prefix[4]), .A(prefix[3]), .B(step[4]));

    (* keep *) sg13g2_and2_1 u_aon_en_bias (
        .X(EN_BIAS), .A(step[0]), .B(reset_release)
    );

    (* keep *) sg13g2_and2_1 u_aon_rel_bias (
        .X(REL_BIAS), .A(prefix[1]), .B(reset_release)
    );

    (* keep *) sg13g2_and2_1 u_aon_out_en (
        .X(OUT_EN), .A(prefix[2]), .B(reset_release)
    );

    (* keep *) sg13g2_and2_1 u_aon_rel_amp (
        .X(REL_AMP), .A(prefix[3]), .B(reset_release)
    );

    (* keep *) sg13g2_and2_1 u_aon_ready (
        .X(READY), .A(prefix[4]), .B(reset_release)
    );

    (* keep *) sg13g2_and3_1 u_aon_en_settle (
        .X(EN_SETTLE), .A(settle_on), .B(step[0]), .C(reset_release)
    );

endmodule
