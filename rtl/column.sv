// Digital part of one siecol column: the sequencer and the column counter.
`timescale 1ns / 1ps

module column
    import siecol_timing::*;
#(
    parameter int RAMP_CYCLES = siecol_timing::RAMP_CYCLES,
    parameter int SIGNAL_CYCLES = siecol_timing::SIGNAL_CYCLES
) (
    input  wire                           clk,
    input  wire                           rst_n,
    input  wire                           start,
    input  wire                           mode,         // 0 analog CDS, 1 digital CDS
    input  wire                           dec,
    output logic                          az,
    output logic                          cmp_en,
    output logic                          band,         // band limit on vout, high in digital CDS
    output logic                          trip,
    output logic signed [COUNTER_BITS-1:0] code,
    output logic                          valid,
    output logic                          reset_miss,
    output logic                          over_range
);

    logic clear, step, down, finish, reset_missed, signal_missed;

    seq #(.RAMP_CYCLES(RAMP_CYCLES), .SIGNAL_CYCLES(SIGNAL_CYCLES)) sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .mode(mode),
        .dec(dec),
        .az(az),
        .cmp_en(cmp_en),
        .band(band),
        .trip(trip),
        .clear(clear),
        .step(step),
        .down(down),
        .finish(finish),
        .reset_missed(reset_missed),
        .signal_missed(signal_missed)
    );

    counter column_counter (
        .clk(clk),
        .rst_n(rst_n),
        .clear(clear),
        .step(step),
        .down(down),
        .finish(finish),
        .reset_missed(reset_missed),
        .signal_missed(signal_missed),
        .code(code),
        .valid(valid),
        .reset_miss(reset_miss),
        .over_range(over_range)
    );

endmodule
