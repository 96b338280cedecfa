`timescale 1ns/1ps

// Settle detector of SULVA: flag high while LINE is in_window its window about TAP, after a delay
module sulva_settle_model #(
    parameter real HIGH_MV = 26.0,
    parameter real LOW_MV = -26.0,
    parameter real ENTER_NS = 34.0,
    parameter real LEAVE_NS = 51.2,
    parameter real ON_NS = 14.4
) (
    input  real  line,
    input  real  tap,
    input  logic en_settle,
    output logic settled
);

    logic active = 1'b0;
    logic in_window;
    int turn_ons = 0;
    int on_due;
    int changes = 0;
    int due;

    initial settled = 1'b0;

    // turn-on
    always @(posedge en_settle) begin
        turn_ons = turn_ons + 1;
        on_due <= #(ON_NS) turn_ons;
    end

    always @(on_due)
        if (en_settle && on_due == turn_ons)
            active = 1'b1;

    // turn-off
    // The flag drops with the enable, so no stale flag meets the next wake.
    always @(negedge en_settle) begin
        turn_ons = turn_ons + 1;
        active = 1'b0;
        changes = changes + 1;
        settled = 1'b0;
    end

    // window and flag
    // The comparators answer after their own delay. A change that is undone before the
    // flag has followed it is lost, as in the comparators.
    always @(line or tap or active) begin
        in_window = active && (line - tap <= 1.0e-3 * HIGH_MV) && (line - tap >= 1.0e-3 * LOW_MV);
    end

    always @(in_window) begin
        changes = changes + 1;
        due <= #(in_window ? ENTER_NS : LEAVE_NS) changes;
    end

    always @(due)
        if (due == changes)
            settled = in_window;

endmodule
