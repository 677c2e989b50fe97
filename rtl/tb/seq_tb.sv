// Self-checking testbench of the conversion sequencer.
`timescale 1ns / 1ps

module seq_tb #(
    parameter int RAMP_CYCLES = 2112
);

    // SEQUENCE
    localparam int AUTOZERO = 64;
    localparam int SETTLE = 64;
    localparam int STEP = AUTOZERO + SETTLE;      // falling edge of the ramp step
    localparam int ARMED = STEP + 2;              // first decision the lock accepts
    localparam int LAST = STEP + RAMP_CYCLES;     // falling edge that ends a conversion

    // BENCH
    localparam real HALF_PERIOD = 10.0;
    localparam real DRIVE_DELAY = 2.0;            // after the rising edge
    localparam int SLOTS = 2 * LAST + 300;
    localparam int CLOCK_LIMIT = 40 * SLOTS;
    localparam int CASES = 32;
    localparam int REPORTED = 4;                  // mismatches printed per case

    logic clk = 1'b1;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic dec = 1'b0;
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

    always #(HALF_PERIOD) clk = ~clk;

    // REFERENCE MODEL
    // edge_count numbers the falling edges from the one that sampled start.
    // Edge e reads the latch decision of the rising edge before it, R(e - 1).
    bit converting;
    int edge_count;
    bit crossed_before;
    logic model_az;
    logic model_cmp_en;
    logic model_trip;

    always @(negedge clk or negedge rst_n) begin : model
        bit crossed;
        int decision;

        if (!rst_n) begin
            converting = 1'b0;
            crossed_before = 1'b0;
            model_az = 1'b1;
            model_cmp_en = 1'b0;
            model_trip = 1'b0;
        end else begin
            crossed = dec === 1'b1;

            if (start) begin
                converting = 1'b1;
                edge_count = 0;
                model_trip = 1'b0;
            end else if (converting) begin
                edge_count++;
                decision = edge_count - 1;

                // The lock disarms at edge LAST, and that edge still reads
                // R(LAST - 1), the last decision made on the ramp.
                if (decision >= ARMED && decision < LAST && crossed && !crossed_before)
                    model_trip = 1'b1;
                if (edge_count == LAST)
                    converting = 1'b0;
            end

            model_cmp_en = converting && edge_count >= AUTOZERO;
            model_az = !model_cmp_en;
            crossed_before = crossed;
        end
    end

    // CHECKS
    int checks;
    int failures;
    int case_failures;
    int cases_run;
    int clocks;
    int case_edge;
    string case_name = "power-up";
    bit checking;

    task automatic compare(input string name, input logic seen, input logic expected);
        checks++;
        if (seen !== expected) begin
            failures++;
            case_failures++;
            if (case_failures <= REPORTED)
                $display("%s: %s is %b after edge %0d of the case, model gives %b",
                         case_name, name, seen, case_edge, expected);
        end
    endtask

    always @(posedge clk)
        if (checking) begin
            compare("az", az, model_az);
            compare("cmp_en", cmp_en, model_cmp_en);
            compare("trip", trip, model_trip);
        end

    // Stop on a count of clocks, so a stuck run prints no figures.
    always @(negedge clk) begin
        clocks++;
        case_edge++;
        if (clocks > CLOCK_LIMIT)
            $fatal(1, "clock limit reached in case %s", case_name);
    end

    // STIMULUS PLAN
    // Slot s holds the inputs that falling edge s of a run samples. They are
    // driven just after the rising edge before it, away from the sampling edge.
    logic plan_dec [0:SLOTS-1];
    logic plan_start [0:SLOTS-1];
    logic plan_rst_n [0:SLOTS-1];

    task automatic new_plan(input logic level);
        for (int slot = 0; slot < SLOTS; slot++) begin
            plan_dec[slot] = level;
            plan_start[slot] = 1'b0;
            plan_rst_n[slot] = 1'b1;
        end
        plan_start[0] = 1'b1;
    endtask

    // dec reads level from the decision R(first) on
    task automatic decide(input int first, input logic level);
        for (int slot = first + 1; slot < SLOTS; slot++)
            plan_dec[slot] = level;
    endtask

    task automatic hold_start(input int first, input int last);
        for (int slot = first; slot <= last; slot++)
            plan_start[slot] = 1'b1;
    endtask

    task automatic hold_reset(input int first, input int last);
        for (int slot = first; slot <= last; slot++)
            plan_rst_n[slot] = 1'b0;
    endtask

    task automatic close_case();
        if (case_failures > 0)
            $display("%s: %0d failed checks", case_name, case_failures);
    endtask

    task automatic run(input string name, input int edges);
        for (int slot = 0; slot < edges; slot++) begin
            @(posedge clk);
            #(DRIVE_DELAY);

            // the previous slot's check has been made at this rising edge
            if (slot == 0) begin
                close_case();
                case_name = name;
                case_failures = 0;
                case_edge = -1;
                cases_run++;
            end

            dec = plan_dec[slot];
            start = plan_start[slot];
            rst_n = plan_rst_n[slot];
        end
    endtask

    // CASES
    initial begin
        repeat (3) @(posedge clk);
        #(DRIVE_DELAY);
        rst_n = 1'b1;
        checking = 1'b1;

        // conversions at several levels
        new_plan(1'b0);
        decide(ARMED, 1'b1);
        run("level_first_armed", LAST + 8);

        new_plan(1'b0);
        decide(ARMED + 1, 1'b1);
        run("level_second_armed", LAST + 8);

        new_plan(1'b0);
        decide(STEP + 64, 1'b1);
        run("level_low", LAST + 8);

        new_plan(1'b0);
        decide(STEP + RAMP_CYCLES / 2, 1'b1);
        run("level_middle", LAST + 8);

        new_plan(1'b0);
        decide(LAST - 2, 1'b1);
        run("level_last_but_one", LAST + 8);

        new_plan(1'b0);
        decide(LAST - 1, 1'b1);
        run("level_last", LAST + 8);

        // crossed before the lock arms
        new_plan(1'b1);
        run("crossed_from_start", LAST + 8);

        new_plan(1'b0);
        decide(STEP, 1'b1);
        run("crossed_at_step", LAST + 8);

        new_plan(1'b0);
        decide(ARMED - 1, 1'b1);
        run("crossed_before_arm", LAST + 8);

        // over-range, then the next pixel's reset reads crossed
        new_plan(1'b0);
        decide(LAST, 1'b1);
        run("over_range", LAST + 40);

        new_plan(1'b1);
        decide(STEP, 1'b0);
        decide(STEP + 40, 1'b1);
        run("after_over_range", LAST + 8);

        new_plan(1'b0);
        decide(LAST + 10, 1'b1);
        hold_start(LAST + 30, LAST + 30);
        decide(LAST + 30 + STEP, 1'b0);
        decide(LAST + 30 + STEP + 7, 1'b1);
        run("over_range_late_reset", 2 * LAST + 40);

        // unknown dec
        new_plan(1'bx);
        run("dec_x", LAST + 8);

        new_plan(1'bz);
        run("dec_z", LAST + 8);

        new_plan(1'b0);
        decide(STEP - 4, 1'bx);
        decide(STEP + 20, 1'b1);
        run("x_then_crossed", LAST + 8);

        new_plan(1'b0);
        decide(STEP - 4, 1'bz);
        decide(ARMED, 1'b1);
        run("z_then_crossed", LAST + 8);

        new_plan(1'b0);
        decide(STEP + 1, 1'b1);
        decide(STEP + 10, 1'bx);
        decide(STEP + 11, 1'b1);
        run("crossed_x_crossed", LAST + 8);

        new_plan(1'b0);
        decide(STEP + 1, 1'b1);
        decide(STEP + 10, 1'bz);
        decide(STEP + 11, 1'b1);
        run("crossed_z_crossed", LAST + 8);

        new_plan(1'b1);
        decide(ARMED - 1, 1'bx);
        decide(ARMED, 1'b1);
        run("x_once_before_arm", LAST + 8);

        // glitching dec
        new_plan(1'b0);
        decide(STEP + 30, 1'b1);
        decide(STEP + 31, 1'b0);
        decide(STEP + 32, 1'b1);
        run("glitch_in_ramp", LAST + 8);

        new_plan(1'b1);
        decide(STEP, 1'b0);
        decide(STEP + 1, 1'b1);
        run("glitch_before_arm", LAST + 8);

        new_plan(1'b1);
        decide(ARMED - 1, 1'b0);
        decide(ARMED, 1'b1);
        run("glitch_at_arm", LAST + 8);

        new_plan(1'b0);
        decide(STEP, 1'b1);
        decide(ARMED, 1'b0);
        decide(ARMED + 1, 1'b1);
        run("glitch_after_arm", LAST + 8);

        new_plan(1'b0);
        decide(LAST - 3, 1'b1);
        decide(LAST - 2, 1'b0);
        decide(LAST - 1, 1'b1);
        decide(LAST, 1'b0);
        decide(LAST + 1, 1'b1);
        run("glitch_at_end", LAST + 8);

        // start held for several clocks
        new_plan(1'b0);
        hold_start(0, 4);
        decide(4 + ARMED - 1, 1'b1);
        run("start_held_crossed_before_arm", LAST + 12);

        new_plan(1'b0);
        hold_start(0, 5);
        decide(5 + ARMED, 1'b1);
        run("start_held_level_first_armed", LAST + 12);

        new_plan(1'b1);
        hold_start(0, AUTOZERO + 10);
        decide(AUTOZERO + 10 + STEP, 1'b0);
        decide(AUTOZERO + 10 + STEP + 50, 1'b1);
        run("start_held_past_autozero", AUTOZERO + LAST + 20);

        // start during a conversion
        new_plan(1'b0);
        decide(STEP + 10, 1'b1);
        hold_start(STEP + 30, STEP + 30);
        decide(STEP + 30 + STEP, 1'b0);
        decide(STEP + 30 + STEP + 15, 1'b1);
        run("start_in_ramp", STEP + 30 + LAST + 8);

        new_plan(1'b0);
        hold_start(30, 30);
        hold_start(30 + AUTOZERO + 5, 30 + AUTOZERO + 5);
        decide(30 + AUTOZERO + 5 + ARMED, 1'b1);
        run("start_in_autozero_and_settling", 30 + AUTOZERO + 5 + LAST + 8);

        new_plan(1'b0);
        decide(STEP + 10, 1'b1);
        hold_start(LAST, LAST);
        decide(LAST + STEP, 1'b0);
        decide(LAST + ARMED, 1'b1);
        run("start_at_end_of_ramp", 2 * LAST + 8);

        // reset during a conversion
        new_plan(1'b0);
        decide(STEP + 10, 1'b1);
        hold_reset(STEP + 20, STEP + 22);
        decide(STEP + 30, 1'b0);
        decide(STEP + 40, 1'b1);
        hold_start(LAST + 20, LAST + 20);
        decide(LAST + 20 + STEP, 1'b0);
        decide(LAST + 20 + STEP + 5, 1'b1);
        run("reset_in_ramp", 2 * LAST + 28);

        new_plan(1'b0);
        hold_reset(30, 31);
        hold_start(31, 31);
        decide(ARMED, 1'b1);
        decide(ARMED + 1, 1'b0);
        decide(ARMED + 2, 1'b1);
        hold_start(60, 60);
        decide(60 + ARMED + 3, 1'b0);
        decide(60 + ARMED + 4, 1'b1);
        run("reset_in_autozero", 60 + LAST + 8);

        @(posedge clk);
        #(DRIVE_DELAY);
        close_case();

        if (cases_run != CASES)
            $fatal(1, "ran %0d cases of %0d", cases_run, CASES);
        $display("cases run: %0d", cases_run);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
