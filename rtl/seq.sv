// Conversion sequencer of one siecol column.
`timescale 1ns / 1ps

module seq #(
    parameter int RAMP_CYCLES = 2112        // clocks from the ramp step to the end
) (
    input  wire  clk,
    input  wire  rst_n,
    input  wire  start,
    input  wire  dec,
    output logic az,
    output logic cmp_en,
    output logic trip
);

    // TIMING
    localparam int AUTOZERO = 64;
    localparam int SETTLE = 64;
    localparam int STEP = AUTOZERO + SETTLE;         // falling edge of the ramp step
    localparam int LAST = STEP + RAMP_CYCLES;        // falling edge that ends a conversion
    localparam int WIDTH = $clog2(LAST);

    // COUNT VALUES
    // count is one less than the number of the falling edge being taken,
    // counted from the edge that sampled start.
    localparam logic [WIDTH-1:0] AZ_END = WIDTH'(AUTOZERO - 1);
    localparam logic [WIDTH-1:0] LOCK_FIRST = WIDTH'(STEP + 2);    // reads the decision of R(STEP + 2)
    localparam logic [WIDTH-1:0] RAMP_END = WIDTH'(LAST - 1);

    // STATE
    logic running;
    logic [WIDTH-1:0] count;
    logic crossed_last;         // dec at the previous falling edge

    // An unknown or floating dec reads as not crossed, so that it can never
    // be locked and a later clean rise is still accepted.
    wire crossed = dec === 1'b1;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            count <= '0;
            crossed_last <= 1'b0;
            az <= 1'b1;
            cmp_en <= 1'b0;
            trip <= 1'b0;
        end else begin
            crossed_last <= crossed;

            if (start) begin
                running <= 1'b1;
                count <= '0;
                az <= 1'b1;
                cmp_en <= 1'b0;
                trip <= 1'b0;
            end else if (running) begin
                // end of auto-zero
                if (count == AZ_END) begin
                    az <= 1'b0;
                    cmp_en <= 1'b1;
                end

                // decision lock
                if (count >= LOCK_FIRST && count <= RAMP_END && !crossed_last && crossed)
                    trip <= 1'b1;

                // end of ramp
                if (count == RAMP_END) begin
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
