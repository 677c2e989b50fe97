// Conversion sequencer of one siecol column, in analog or digital CDS.
`timescale 1ns / 1ps

module seq
    import siecol_timing::*;
#(
    parameter int RAMP_CYCLES = siecol_timing::RAMP_CYCLES,       // analog CDS: clocks from the ramp step to the end
    parameter int SIGNAL_CYCLES = siecol_timing::SIGNAL_CYCLES    // digital CDS: clocks of the signal ramp
) (
    input  wire  clk,
    input  wire  rst_n,
    input  wire  start,
    input  wire  mode,              // taken at start: 0 analog CDS, 1 digital CDS
    input  wire  dec,
    output logic az,
    output logic cmp_en,
    output logic band,              // band limit on vout, in digital CDS
    output logic trip,              // the lock has fired in this ramp
    output logic clear,             // counter strobes, for this falling edge
    output logic step,
    output logic down,              // a step counts down
    output logic finish,
    output logic reset_missed,      // at finish: the reset ramp never crossed
    output logic signal_missed      // at finish: the signal ramp never crossed
);

    // TIMING
    localparam int LAST = STEP + RAMP_CYCLES;                  // falling edge that ends an analog conversion
    localparam int RESET_END = RESET_STEP + RESET_CYCLES;      // the ramp returns
    localparam int DCDS_LAST = SIGNAL_STEP + SIGNAL_CYCLES;    // falling edge that ends a digital conversion
    localparam int WIDTH = $clog2((LAST > DCDS_LAST ? LAST : DCDS_LAST) + 1);

    // COUNT VALUES
    // count is one less than the number of the falling edge being taken,
    // counted from the edge that sampled start, so an edge reads the
    // decision of R(count).
    localparam logic [WIDTH-1:0] AZ_END = WIDTH'(AUTOZERO - 1);
    localparam logic [WIDTH-1:0] RAMP_FIRST = WIDTH'(STEP);
    localparam logic [WIDTH-1:0] RAMP_END = WIDTH'(LAST - 1);
    localparam logic [WIDTH-1:0] DCDS_AZ_END = WIDTH'(DCDS_AUTOZERO - 1);
    localparam logic [WIDTH-1:0] RESET_FIRST = WIDTH'(RESET_STEP);
    localparam logic [WIDTH-1:0] RESET_LAST = WIDTH'(RESET_END - 1);
    localparam logic [WIDTH-1:0] SIGNAL_FIRST = WIDTH'(SIGNAL_STEP);
    localparam logic [WIDTH-1:0] SIGNAL_LAST = WIDTH'(DCDS_LAST - 1);

    // STATE
    logic running;
    logic digital;              // mode of the conversion under way
    logic [WIDTH-1:0] count;
    logic crossed_last;         // dec at the previous falling edge
    logic locked;               // the lock fired in the current ramp
    logic reset_locked;         // the lock fired in the reset ramp

    // An unknown or floating dec reads as not crossed, so that it can never
    // be locked and a later clean rise is still accepted.
    wire crossed = dec === 1'b1;

    // RAMP WINDOWS
    logic [WIDTH-1:0] first, last;
    always_comb begin
        if (!digital) begin
            first = RAMP_FIRST;
            last = RAMP_END;
        end else if (count <= RESET_LAST) begin
            first = RESET_FIRST;
            last = RESET_LAST;
        end else begin
            first = SIGNAL_FIRST;
            last = SIGNAL_LAST;
        end
    end

    wire in_ramp = running && count >= first && count <= last;
    wire lock = in_ramp && count >= first + WIDTH'(ARM) && !locked && !crossed_last && crossed;
    wire in_reset = digital && count <= RESET_LAST;

    // COUNTER STROBES
    // The counter steps once for each decision of its ramp until the lock,
    // so it holds minus the reset ramp's steps plus the signal ramp's.
    // dec and start arrive late in the period, so neither sets the direction
    // of a step. start reaches the counter only through clear, which
    // overrides a step, and through finish.
    assign clear = start;
    assign step = digital && in_ramp && !locked && !lock;
    assign down = in_reset;
    assign finish = !start && digital && running && count == SIGNAL_LAST;
    assign reset_missed = !reset_locked;
    assign signal_missed = !(locked || lock);

    // BAND LIMIT
    // The load follows the mode from the start edge, while az is still closed, so that its switch settles
    // inside auto-zero. It stays in after the conversion, until the next start.
    assign band = digital;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            digital <= 1'b0;
            count <= '0;
            crossed_last <= 1'b0;
            locked <= 1'b0;
            reset_locked <= 1'b0;
            az <= 1'b1;
            cmp_en <= 1'b0;
            trip <= 1'b0;
        end else begin
            crossed_last <= crossed;

            if (start) begin
                running <= 1'b1;
                digital <= mode === 1'b1;
                count <= '0;
                locked <= 1'b0;
                reset_locked <= 1'b0;
                az <= 1'b1;
                cmp_en <= 1'b0;
                trip <= 1'b0;
            end else if (running) begin
                // end of auto-zero
                if (count == (digital ? DCDS_AZ_END : AZ_END)) begin
                    az <= 1'b0;
                    cmp_en <= 1'b1;
                end

                // decision lock
                // In digital CDS the latch rests from its lock to the ramp's return,
                // since the counter needs no later decision of that ramp.
                if (lock) begin
                    locked <= 1'b1;
                    trip <= 1'b1;
                    if (digital)
                        cmp_en <= 1'b0;
                    if (in_reset)
                        reset_locked <= 1'b1;
                end

                // the reset ramp returns, and the latch runs again before the signal ramp
                if (digital && count == RESET_LAST) begin
                    locked <= 1'b0;
                    trip <= 1'b0;
                    cmp_en <= 1'b1;
                end

                // end of conversion
                if (count == (digital ? SIGNAL_LAST : RAMP_END)) begin
                    running <= 1'b0;
                    az <= 1'b1;
                    cmp_en <= 1'b0;
                end else begin
                    count <= count + 1'b1;
                end
            end
        end
    end

endmodule
