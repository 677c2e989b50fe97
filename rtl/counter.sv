// Column counter of one siecol column, with the output register of its code.
`timescale 1ns / 1ps

module counter
    import siecol_timing::*;
#(
    parameter int BITS = COUNTER_BITS
) (
    input  wire                   clk,
    input  wire                   rst_n,
    input  wire                   clear,
    input  wire                   step,
    input  wire                   down,         // a step counts down
    input  wire                   finish,
    input  wire                   reset_missed,
    input  wire                   signal_missed,
    output logic signed [BITS-1:0] code,        // signal ramp steps less reset ramp steps, full scale with a flag
    output logic                  valid,        // one clock after each digital conversion
    output logic                  reset_miss,   // the reset ramp never crossed
    output logic                  over_range    // the signal ramp never crossed, or the count ran past its top
);

    localparam logic signed [BITS-1:0] TOP = {1'b0, {(BITS - 1){1'b1}}};
    localparam logic signed [BITS-1:0] BOTTOM = {1'b1, {(BITS - 1){1'b0}}};

    logic signed [BITS-1:0] value;
    logic saturated;

    // NEXT VALUE
    // The count saturates, so an over-range signal reads full scale and never
    // wraps. The stepped value comes from registers alone, and step, which
    // follows dec late in the period, only picks it.
    logic signed [BITS-1:0] stepped;
    logic limit;
    always_comb begin
        if (down) begin
            limit = value == BOTTOM;
            stepped = value - 1'b1;
        end else begin
            limit = value == TOP;
            stepped = value + 1'b1;
        end
    end

    wire signed [BITS-1:0] next_value = step && !limit ? stepped : value;
    wire next_saturated = saturated || (step && limit);

    // A ramp that never crossed leaves a count that depends on the ramp's length,
    // and a reset level that fell past the reset ramp (a very bright pixel) reads
    // as dim grey. Either flag loads full scale, so the code reads white.
    wire missed = reset_missed || signal_missed || next_saturated;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            value <= '0;
            saturated <= 1'b0;
            code <= '0;
            valid <= 1'b0;
            reset_miss <= 1'b0;
            over_range <= 1'b0;
        end else begin
            valid <= finish;

            // output register, read out through the next conversion
            if (finish) begin
                code <= missed ? TOP : next_value;
                reset_miss <= reset_missed;
                over_range <= signal_missed || next_saturated;
            end

            if (clear) begin
                value <= '0;
                saturated <= 1'b0;
            end else begin
                value <= next_value;
                saturated <= next_saturated;
            end
        end
    end

endmodule
