// Gate-level run of the routed column through one digital and one analog conversion, for its activity.
`timescale 1ns / 1ps

module power_tb;

    import siecol_timing::*;

    // CROSSINGS
    // Each ramp crosses at its middle, a mid-scale pixel.
    localparam int RESET_STEPS = RESET_CYCLES / 2;
    localparam int SIGNAL_STEPS = SIGNAL_CYCLES / 2;
    localparam int ANALOG_STEPS = RAMP_CYCLES / 2;
    localparam int RESET_END = RESET_STEP + RESET_CYCLES;
    localparam int DCDS_LAST = SIGNAL_STEP + SIGNAL_CYCLES;
    localparam int LAST = STEP + RAMP_CYCLES;
    localparam real HALF_PERIOD = 10.0;
    localparam real DRIVE_DELAY = 2.0;           // after the rising edge

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic mode = 1'b0;
    logic dec = 1'b0;
    wire az;
    wire cmp_en;
    wire band;
    wire trip;
    wire [COUNTER_BITS-1:0] code;
    wire valid;
    wire reset_miss;
    wire over_range;

    column dut (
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

    always #(HALF_PERIOD) clk = ~clk;

    // RESULTS
    int failures;
    int valids;

    always @(posedge clk)
        if (valid === 1'b1) begin
            valids++;
            $display("valid: code %0d, reset_miss %b, over_range %b", $signed(code), reset_miss, over_range);
        end

    task automatic require(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("gate-level check failed: %s", message);
        end
    endtask

    // CONVERSIONS
    // Slot s holds the inputs that falling edge s after start samples, so
    // dec in slot s is the decision R(s - 1).
    task automatic convert(input bit digital, input int slots);
        for (int slot = 0; slot < slots; slot++) begin
            @(posedge clk);
            #(DRIVE_DELAY);
            start = slot == 0;
            mode = digital;
            if (digital)
                dec = (slot - 1 >= RESET_STEP + RESET_STEPS && slot - 1 < RESET_END)
                      || slot - 1 >= SIGNAL_STEP + SIGNAL_STEPS;
            else
                dec = slot - 1 >= STEP + ANALOG_STEPS;
        end
    endtask

    initial begin
        string vcd;
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "no +vcd=FILE given");

        repeat (3) @(posedge clk);
        #(DRIVE_DELAY);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // The activity covers both conversions and nothing else.
        $dumpfile(vcd);
        $dumpvars(0, dut);

        convert(1'b1, DCDS_LAST + 2);
        require(valids == 1, $sformatf("%0d valid strobes in the digital conversion", valids));
        require($signed(code) == SIGNAL_STEPS - RESET_STEPS,
                $sformatf("code %0d, expected %0d", $signed(code), SIGNAL_STEPS - RESET_STEPS));
        require(reset_miss === 1'b0 && over_range === 1'b0, "a flag is set");

        convert(1'b0, LAST + 2);
        require(valids == 1, "a valid strobe in the analog conversion");
        require(trip === 1'b1, "no trip in the analog conversion");
        require(az === 1'b1 && cmp_en === 1'b0, "the analog conversion did not end");

        $dumpflush;
        $display("digital CDS code %0d of a mid-scale pixel, analog CDS trip %b", $signed(code), trip);
        $display("gate-level failures: %0d", failures);
        $finish;
    end

endmodule
