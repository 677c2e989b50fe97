// Reset test of the conversion sequencer from an unknown state.
`timescale 1ns / 1ps

module seq_reset_tb;

    localparam int RAMP_CYCLES = 24;
    localparam int STEP = 128;
    localparam int LAST = STEP + RAMP_CYCLES;
    localparam real DRIVE_DELAY = 2.0;            // after the rising edge
    localparam real SAMPLE_DELAY = 1.0;           // after the falling edge

    // Inputs and state start unknown, so nothing here has an initial value.
    logic clk;
    logic rst_n;
    logic start;
    logic dec;
    wire az;
    wire cmp_en;
    wire trip;

    seq #(.RAMP_CYCLES(RAMP_CYCLES)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .dec(dec),
        .az(az),
        .cmp_en(cmp_en),
        .trip(trip)
    );

    // CLOCK
    // clk itself is unknown for the first 5 ns.
    initial begin
        #5;
        clk = 1'b1;
        forever #10 clk = ~clk;
    end

    // OUTPUT SAMPLING
    int unknown_outputs;
    int samples;
    bit counting;
    bit [2:0] unknown_seen;                       // trip, cmp_en, az

    function automatic bit unknown(input logic value);
        return value === 1'bx || value === 1'bz;
    endfunction

    always @(negedge clk) begin
        #(SAMPLE_DELAY);
        unknown_seen |= {unknown(trip), unknown(cmp_en), unknown(az)};
        if (counting) begin
            samples++;
            unknown_outputs += unknown(az) + unknown(cmp_en) + unknown(trip);
        end
    end

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(DRIVE_DELAY);
    endtask

    // Stop unless every output was seen unknown, so the test cannot pass on
    // a state that was known before reset.
    task automatic require_unknown(input string phase);
        if (unknown_seen != 3'b111)
            $fatal(1, "%s: outputs az, cmp_en, trip were never unknown before reset (seen %b)",
                   phase, unknown_seen);
        $display("%s: az, cmp_en and trip were all unknown before reset", phase);
    endtask

    // Reset, then a conversion with dec unknown until it rises.
    task automatic reset_and_convert();
        rst_n = 1'b0;
        counting = 1'b1;
        clocks(3);
        rst_n = 1'b1;
        start = 1'b0;
        clocks(4);
        start = 1'b1;
        clocks(1);
        start = 1'b0;
        clocks(STEP + 10);
        dec = 1'b1;
        clocks(RAMP_CYCLES + 10);
        dec = 1'bx;
    endtask

    initial begin
        // POWER-UP
        clocks(4);
        require_unknown("power-up");
        reset_and_convert();

        // UNKNOWN STATE IN A CONVERSION
        // Force every register of seq to x in the ramp. After release the
        // registers keep x until seq assigns them.
        counting = 1'b0;
        unknown_seen = '0;
        start = 1'b1;
        dec = 1'b0;
        clocks(1);
        start = 1'b0;
        clocks(STEP + 5);
        force dut.running = 1'bx;
        force dut.count = 'x;
        force dut.crossed_last = 1'bx;
        force dut.az = 1'bx;
        force dut.cmp_en = 1'bx;
        force dut.trip = 1'bx;
        start = 1'bx;
        dec = 1'bx;
        clocks(1);
        release dut.running;
        release dut.count;
        release dut.crossed_last;
        release dut.az;
        release dut.cmp_en;
        release dut.trip;
        clocks(3);
        require_unknown("forced state");
        reset_and_convert();

        $display("falling edges sampled after reset: %0d, three outputs each", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
