`timescale 1ns/1ps

// Bias of SULVA: power-on reset from the supply, and bias_ok a fixed time after the core starts
module sulva_bias_model #(
    parameter real POR_V = 0.831,
    parameter real BIAS_OK_NS = 73.7,
    parameter real BIAS_OK_COLD_NS = 73.6
) (
    input  real  vdd,
    input  logic en_bias,
    input  logic fault,
    output logic por_n,
    output logic bias_ok
);

    logic running;
    logic warm = 1'b0;
    int starts = 0;
    int due;

    initial begin
        por_n = 1'b0;
        bias_ok = 1'b0;
    end

    always @(vdd) por_n = (vdd >= POR_V);

    always @(negedge por_n) warm = 1'b0;

    assign running = en_bias && !fault && por_n;

    // start-up time
    // The first start after power-up charges the held bias lines from zero and takes the
    // cold time. Every start is numbered, so a stop cancels a start still in flight.
    always @(posedge running) begin
        starts = starts + 1;
        due <= #(warm ? BIAS_OK_NS : BIAS_OK_COLD_NS) starts;
    end

    always @(due)
        if (running && due == starts) begin
            bias_ok = 1'b1;
            warm = 1'b1;
        end

    always @(negedge running) begin
        starts = starts + 1;
        bias_ok = 1'b0;
    end

endmodule
