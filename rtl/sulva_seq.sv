`timescale 1ns/1ps

// Wake sequencer of SULVA. After PD falls, one step register (a phase and a
// cycle count) walks the macro from bias start to amplifier release, and READY
// follows once AMP_MIN cycles have passed and the settle flag has been high
// for SETTLE_RUN cycles in a row. Cells named u_aon_* run from VDD and all
// others from a supply that a PMOS header cuts in power-down.
module sulva_seq #(
    // Least number of cycles in amp, from the slowest warm wake measured on
    // the schematic plus 30% (the sequencer design note lists the runs).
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
    // Every transition changes one phase bit, so each output decode sees one
    // input change at a time and cannot glitch. A loss of bias walks back to
    // bias through the spare codes for the same reason.
    localparam logic [2:0] PHASE_SYNC  = 3'b000;
    localparam logic [2:0] PHASE_BIAS  = 3'b001;
    localparam logic [2:0] PHASE_LINES = 3'b011;
    localparam logic [2:0] PHASE_LEG   = 3'b111;
    localparam logic [2:0] PHASE_AMP   = 3'b110;
    localparam logic [2:0] PHASE_READY = 3'b100;
    localparam logic [2:0] PHASE_DROP  = 3'b101;
    localparam logic [2:0] PHASE_BACK  = 3'b010;

    localparam int COUNT_BITS = $clog2(AMP_MIN + 1);
    localparam logic [COUNT_BITS-1:0] BIAS_LAST  = 3;
    localparam logic [COUNT_BITS-1:0] LINES_LAST = 3;
    localparam logic [COUNT_BITS-1:0] AMP_LAST   = AMP_MIN - 1;
    localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;
    localparam int RUN_BITS = $clog2(SETTLE_RUN + 1);
    localparam logic [RUN_BITS-1:0] RUN_FULL = SETTLE_RUN;

    wire clock_stop_n;
    wire clock_run;
    wire reset_n;
    wire reset_meta;
    wire reset_release;
    wire tie_high;
    logic bias_meta;
    logic bias_ready;
    logic settle_meta;
    logic settle_ready;
    logic settle_on;
    logic [RUN_BITS-1:0] settle_run;
    logic [2:0] phase;
    logic [2:0] phase_next;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;
    logic bias_lost;
    logic amp_done;

    // clock stop at the pin
    // Raw PD and POR_N go straight into the first gate so that every flop
    // sees a static clock in power-down.
    (* keep *) sg13g2_nand3b_1 u_aon_clock_stop (
        .Y  (clock_stop_n),
        .A_N(PD),
        .B  (CLK),
        .C  (POR_N)
    );

    (* keep *) sg13g2_inv_1 u_aon_clock_run (
        .Y(clock_run),
        .A(clock_stop_n)
    );

    (* keep *) sg13g2_nor2b_1 u_aon_reset (
        .Y  (reset_n),
        .A  (PD),
        .B_N(POR_N)
    );

    // reset synchroniser, always on
    // It holds everything behind the header in reset for two edges after PD
    // falls, long after VDDS has come up, so no flop there starts from the
    // state it powered up in.
    (* keep *) sg13g2_tiehi u_aon_tie (
        .L_HI(tie_high)
    );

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
            settle_meta  <= 1'b0;
            settle_ready <= 1'b0;
        end else begin
            bias_meta    <= bias_in;
            bias_ready   <= bias_meta;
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
    assign bias_lost = !bias_ready;
    assign amp_done = (count >= AMP_LAST) && (settle_run == RUN_FULL);

    always_comb begin
        case (phase)
            PHASE_SYNC:  phase_next = PHASE_BIAS;
            PHASE_BIAS:  phase_next = (count >= BIAS_LAST && bias_ready) ? PHASE_LINES : PHASE_BIAS;
            PHASE_LINES: phase_next = bias_lost ? PHASE_BIAS
                                    : (count >= LINES_LAST) ? PHASE_LEG : PHASE_LINES;
            PHASE_LEG:   phase_next = bias_lost ? PHASE_DROP : PHASE_AMP;
            PHASE_AMP:   phase_next = bias_lost ? PHASE_BACK
                                    : amp_done ? PHASE_READY : PHASE_AMP;
            PHASE_READY: phase_next = bias_lost ? PHASE_DROP : PHASE_READY;
            PHASE_DROP:  phase_next = bias_lost ? PHASE_BIAS : PHASE_LEG;
            default:     phase_next = PHASE_LINES;
        endcase
        if (phase_next != phase)
            count_next = '0;
        else if (count == COUNT_FULL)
            count_next = count;
        else
            count_next = count + 1'b1;
    end

    always_ff @(posedge clock_run or negedge reset_release) begin
        if (!reset_release) begin
            phase <= PHASE_SYNC;
            count <= '0;
        end else begin
            phase <= phase_next;
            count <= count_next;
        end
    end

    // detector enable, set with the lines step and held until PD
    // Every code from lines onwards has bit 1 or bit 2 set, so a register
    // value that no reset made cannot leave the detector off.
    // Turning the detector on kicks TAP by a few mV. In the lines step the
    // output legs are still open and n1 and n2 held, so the kick has decayed
    // before the legs close instead of lengthening the wake.
    always_ff @(posedge clock_run or negedge reset_release) begin
        if (!reset_release)
            settle_on <= 1'b0;
        else if (phase_next[1] || phase_next[2])
            settle_on <= 1'b1;
    end

    // output decode
    // Each phase bit has one path to each output. The always-on output gates
    // are forced low by reset_release, which PD clears at once, so the outputs
    // stay driven while VDDS is off. Raw reset_n would not do: it rises with
    // PD falling while VDDS and the decode behind it are still coming up, and
    // the active-low decodes would pulse EN_BIAS and REL_BIAS.
    wire phase_none_n;
    wire phase_late_n;
    wire amp_or_ready;
    wire low_bits_clear;

    (* keep *) sg13g2_nor3_1 u_decode_any (
        .Y(phase_none_n), .A(phase[0]), .B(phase[1]), .C(phase[2])
    );
    (* keep *) sg13g2_nor2b_1 u_aon_en_bias (
        .Y(EN_BIAS), .A(phase_none_n), .B_N(reset_release)
    );

    (* keep *) sg13g2_nor2_1 u_decode_late (
        .Y(phase_late_n), .A(phase[1]), .B(phase[2])
    );
    (* keep *) sg13g2_nor2b_1 u_aon_rel_bias (
        .Y(REL_BIAS), .A(phase_late_n), .B_N(reset_release)
    );

    (* keep *) sg13g2_and2_1 u_aon_out_en (
        .X(OUT_EN), .A(phase[2]), .B(reset_release)
    );

    (* keep *) sg13g2_and2_1 u_aon_en_settle (
        .X(EN_SETTLE), .A(settle_on), .B(reset_release)
    );

    (* keep *) sg13g2_nor2b_1 u_decode_amp (
        .Y(amp_or_ready), .A(phase[0]), .B_N(phase[2])
    );
    (* keep *) sg13g2_and2_1 u_aon_rel_amp (
        .X(REL_AMP), .A(amp_or_ready), .B(reset_release)
    );

    (* keep *) sg13g2_nor2_1 u_decode_ready (
        .Y(low_bits_clear), .A(phase[0]), .B(phase[1])
    );
    (* keep *) sg13g2_and3_1 u_aon_ready (
        .X(READY), .A(low_bits_clear), .B(phase[2]), .C(reset_release)
    );

endmodule
