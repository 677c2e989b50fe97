// Reset test of the column's sequencer and counter from an unknown state.
`timescale 1ns / 1ps

module column_reset_tb;

    import siecol_timing::*;

    localparam int SHORT_CYCLES = 24;             // both ramps, to keep the test short
    localparam int RESET_END = RESET_STEP + RESET_CYCLES;
    localparam int OUTPUTS = COUNTER_BITS + 7;
    localparam real DRIVE_DELAY = 2.0;            // after the rising edge
    localparam real SAMPLE_DELAY = 1.0;           // after the falling edge

    // Inputs and state start unknown, so nothing here has an initial value.
    logic clk;
    logic rst_n;
    logic start;
    logic mode;
    logic dec;
    wire az;
    wire cmp_en;
    wire band;
    wire trip;
    wire [COUNTER_BITS-1:0] code;
    wire valid;
    wire reset_miss;
    wire over_range;

    column #(.RAMP_CYCLES(SHORT_CYCLES), .SIGNAL_CYCLES(SHORT_CYCLES)) dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .mode(mode),
        .dec(dec),
        .az(az),
        .cmp_en(cmp_en),
        .band(band),
        .trip(trip),
        .code(code),
        .valid(valid),
        .reset_miss(reset_miss),
        .over_range(over_range)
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
    bit [OUTPUTS-1:0] unknown_seen;

    wire [OUTPUTS-1:0] outputs = {az, cmp_en, band, trip, code, valid, reset_miss, over_range};

    function automatic int unknown_bits(input logic [OUTPUTS-1:0] value);
        int count = 0;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            count += value[bit_index] === 1'bx || value[bit_index] === 1'bz;
        return count;
    endfunction

    always @(negedge clk) begin
        #(SAMPLE_DELAY);
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            unknown_seen[bit_index] |= outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz;
        if (counting) begin
            samples++;
            unknown_outputs += unknown_bits(outputs);
        end
    end

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(DRIVE_DELAY);
    endtask

    // Stop unless every output bit was seen unknown, so the test cannot pass
    // on a state that was known before reset.
    task automatic require_unknown(input string phase);
        if (unknown_seen != '1)
            $fatal(1, "%s: not every output bit was unknown before reset (az cmp_en band trip code valid reset_miss over_range: %b)",
                   phase, unknown_seen);
        $display("%s: all %0d output bits were unknown before reset", phase, OUTPUTS);
    endtask

    // Reset, then a digital and an analog conversion with dec unknown until each crossing.
    task automatic reset_and_convert();
        rst_n = 1'b0;
        counting = 1'b1;
        clocks(3);
        rst_n = 1'b1;
        start = 1'b0;
        mode = 1'b1;
        clocks(4);
        start = 1'b1;
        clocks(1);
        start = 1'b0;
        mode = 1'bx;
        clocks(RESET_STEP + 10);
        dec = 1'b1;
        clocks(RESET_CYCLES);
        dec = 1'bx;
        clocks(SIGNAL_STEP - RESET_END + 6);
        dec = 1'b1;
        clocks(SHORT_CYCLES + 10);
        mode = 1'b0;
        start = 1'b1;
        clocks(1);
        start = 1'b0;
        dec = 1'bx;
        clocks(STEP + 10);
        dec = 1'b1;
        clocks(SHORT_CYCLES + 10);
        dec = 1'bx;
    endtask

    // Every register of the sequencer and the counter goes to x, with the
    // inputs unknown for one clock. After release the registers keep x until
    // the design assigns them.
    task automatic force_unknown();
        force dut.sequencer.running = 1'bx;
        force dut.sequencer.digital = 1'bx;
        force dut.sequencer.count = 'x;
        force dut.sequencer.crossed_last = 1'bx;
        force dut.sequencer.locked = 1'bx;
        force dut.sequencer.reset_locked = 1'bx;
        force dut.sequencer.az = 1'bx;
        force dut.sequencer.cmp_en = 1'bx;
        force dut.sequencer.trip = 1'bx;
        force dut.column_counter.value = 'x;
        force dut.column_counter.saturated = 1'bx;
        force dut.column_counter.code = 'x;
        force dut.column_counter.valid = 1'bx;
        force dut.column_counter.reset_miss = 1'bx;
        force dut.column_counter.over_range = 1'bx;
        start = 1'bx;
        mode = 1'bx;
        dec = 1'bx;
        clocks(1);
        release dut.sequencer.running;
        release dut.sequencer.digital;
        release dut.sequencer.count;
        release dut.sequencer.crossed_last;
        release dut.sequencer.locked;
        release dut.sequencer.reset_locked;
        release dut.sequencer.az;
        release dut.sequencer.cmp_en;
        release dut.sequencer.trip;
        release dut.column_counter.value;
        release dut.column_counter.saturated;
        release dut.column_counter.code;
        release dut.column_counter.valid;
        release dut.column_counter.reset_miss;
        release dut.column_counter.over_range;
        clocks(3);
    endtask

    initial begin
        // POWER-UP
        clocks(4);
        require_unknown("power-up");
        reset_and_convert();

        // UNKNOWN STATE IN THE SIGNAL RAMP
        counting = 1'b0;
        unknown_seen = '0;
        mode = 1'b1;
        start = 1'b1;
        dec = 1'b0;
        clocks(1);
        start = 1'b0;
        clocks(SIGNAL_STEP + 5);
        force_unknown();
        require_unknown("forced in the signal ramp");
        reset_and_convert();

        // UNKNOWN STATE IN THE ANALOG RAMP
        counting = 1'b0;
        unknown_seen = '0;
        mode = 1'b0;
        start = 1'b1;
        dec = 1'b0;
        clocks(1);
        start = 1'b0;
        clocks(STEP + 5);
        force_unknown();
        require_unknown("forced in the analog ramp");
        reset_and_convert();

        $display("falling edges sampled after reset: %0d, %0d output bits each", samples, OUTPUTS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
