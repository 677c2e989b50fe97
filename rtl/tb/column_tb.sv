// Self-checking testbench of the column's sequencer and counter in analog and digital CDS.
`timescale 1ns / 1ps

module column_tb
    import siecol_timing::*;
#(
    parameter int RAMP_CYCLES = siecol_timing::RAMP_CYCLES,
    parameter int SIGNAL_CYCLES = siecol_timing::SIGNAL_CYCLES
);

    // ANALOG CDS
    localparam int ARMED = STEP + ARM;                      // first decision the lock accepts
    localparam int LAST = STEP + RAMP_CYCLES;               // falling edge that ends a conversion

    // DIGITAL CDS
    localparam int RESET_END = RESET_STEP + RESET_CYCLES;   // the ramp returns
    localparam int DCDS_LAST = SIGNAL_STEP + SIGNAL_CYCLES; // falling edge that ends a conversion
    localparam int TOP = 2 ** (COUNTER_BITS - 1) - 1;
    localparam int BOTTOM = -(2 ** (COUNTER_BITS - 1));
    localparam int NEVER = -1;                              // a ramp that never crosses

    // BENCH
    localparam real HALF_PERIOD = 10.0;
    localparam real DRIVE_DELAY = 2.0;                      // after the rising edge
    localparam int LONGEST = LAST > DCDS_LAST ? LAST : DCDS_LAST;
    localparam int SLOTS = 3 * LONGEST + 300;
    localparam int CLOCK_LIMIT = 120 * SLOTS;
    localparam int CASES = 86;
    localparam int REPORTED = 4;                            // mismatches printed per case
    localparam int DIGITAL_RUN = DCDS_LAST + 8;             // edges of a digital case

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

    column #(.RAMP_CYCLES(RAMP_CYCLES), .SIGNAL_CYCLES(SIGNAL_CYCLES)) dut (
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

    // REFERENCE MODEL
    // edge_count numbers the falling edges from the one that sampled start.
    // Edge e reads the latch decision of the rising edge before it, R(e - 1).
    bit converting;
    bit digital;
    int edge_count;
    bit crossed_before;
    bit locked;                         // digital: the lock fired in the current ramp
    bit reset_crossed;
    bit signal_crossed;
    int down_steps;
    int up_steps;
    logic model_az;
    logic model_cmp_en;
    logic model_band;
    logic model_trip;
    logic [COUNTER_BITS-1:0] model_code;
    logic model_valid;
    logic model_reset_miss;
    logic model_over_range;

    always @(negedge clk or negedge rst_n) begin : model
        bit crossed;
        bit in_reset_ramp;
        bit in_signal_ramp;
        bit armed;
        bit lock;
        int decision;
        int steps;

        if (!rst_n) begin
            converting = 1'b0;
            digital = 1'b0;
            crossed_before = 1'b0;
            locked = 1'b0;
            model_az = 1'b1;
            model_cmp_en = 1'b0;
            model_band = 1'b0;
            model_trip = 1'b0;
            model_code = '0;
            model_valid = 1'b0;
            model_reset_miss = 1'b0;
            model_over_range = 1'b0;
        end else begin
            crossed = dec === 1'b1;
            model_valid = 1'b0;

            if (start) begin
                converting = 1'b1;
                digital = mode === 1'b1;
                edge_count = 0;
                model_trip = 1'b0;
                locked = 1'b0;
                reset_crossed = 1'b0;
                signal_crossed = 1'b0;
                down_steps = 0;
                up_steps = 0;
            end else if (converting && !digital) begin
                edge_count++;
                decision = edge_count - 1;

                // The lock disarms at edge LAST, and that edge still reads
                // R(LAST - 1), the last decision made on the ramp.
                if (decision >= ARMED && decision < LAST && crossed && !crossed_before)
                    model_trip = 1'b1;
                if (edge_count == LAST)
                    converting = 1'b0;
            end else if (converting) begin
                edge_count++;
                decision = edge_count - 1;
                in_reset_ramp = decision >= RESET_STEP && decision < RESET_END;
                in_signal_ramp = decision >= SIGNAL_STEP && decision < DCDS_LAST;
                armed = (in_reset_ramp && decision >= RESET_STEP + ARM)
                        || (in_signal_ramp && decision >= SIGNAL_STEP + ARM);
                lock = armed && !locked && crossed && !crossed_before;

                // every decision of a ramp before its lock is one step
                if (in_reset_ramp && !locked && !lock)
                    down_steps++;
                if (in_signal_ramp && !locked && !lock)
                    up_steps++;

                if (lock) begin
                    locked = 1'b1;
                    model_trip = 1'b1;
                    reset_crossed |= in_reset_ramp;
                    signal_crossed |= in_signal_ramp;
                end

                // the ramp returns
                if (edge_count == RESET_END) begin
                    locked = 1'b0;
                    model_trip = 1'b0;
                end

                if (edge_count == DCDS_LAST) begin
                    steps = up_steps - down_steps;
                    model_reset_miss = !reset_crossed;
                    model_over_range = !signal_crossed || steps > TOP;
                    model_code = model_reset_miss || model_over_range ? TOP : steps < BOTTOM ? BOTTOM : steps;
                    model_valid = 1'b1;
                    converting = 1'b0;
                end
            end

            model_cmp_en = converting && edge_count >= (digital ? DCDS_AUTOZERO : AUTOZERO) && !locked;
            model_az = !(converting && edge_count >= (digital ? DCDS_AUTOZERO : AUTOZERO));
            model_band = digital;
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

    task automatic fail(input string message);
        failures++;
        case_failures++;
        if (case_failures <= REPORTED)
            $display("%s: %s", case_name, message);
    endtask

    task automatic compare(input string name, input logic seen, input logic expected);
        checks++;
        if (seen !== expected)
            fail($sformatf("%s is %b after edge %0d of the case, model gives %b", name, seen, case_edge, expected));
    endtask

    task automatic compare_code(input logic [COUNTER_BITS-1:0] seen, input logic [COUNTER_BITS-1:0] expected);
        checks++;
        if (seen !== expected)
            fail($sformatf("code is %b after edge %0d of the case, model gives %b", seen, case_edge, expected));
    endtask

    always @(posedge clk)
        if (checking) begin
            compare("az", az, model_az);
            compare("cmp_en", cmp_en, model_cmp_en);
            compare("band", band, model_band);
            compare("trip", trip, model_trip);
            compare_code(code, model_code);
            compare("valid", valid, model_valid);
            compare("reset_miss", reset_miss, model_reset_miss);
            compare("over_range", over_range, model_over_range);
        end

    // PLANNED RESULTS
    // Each digital case also lists the results its pixels should give, worked
    // out from the crossings alone, so the model and the design are both held
    // to a count made apart from any clocked logic.
    typedef struct packed {
        int code;
        bit reset_miss;
        bit over_range;
    } result_t;

    // Icarus queues no structs, so the queues hold their bits.
    logic [$bits(result_t)-1:0] planned[$];     // of the case under way
    logic [$bits(result_t)-1:0] upcoming[$];    // of the case being planned

    // steps before the lock of each ramp, or NEVER
    function automatic result_t outcome(input int reset_steps, input int signal_steps);
        result_t result;
        int down;
        int up;
        result.reset_miss = reset_steps == NEVER || reset_steps >= RESET_CYCLES;
        result.over_range = signal_steps == NEVER || signal_steps >= SIGNAL_CYCLES;
        down = result.reset_miss ? RESET_CYCLES : reset_steps;
        up = result.over_range ? SIGNAL_CYCLES : signal_steps;
        result.code = up - down;
        if (result.code > TOP)
            result.over_range = 1'b1;

        // either flag reads full scale
        if (result.reset_miss || result.over_range)
            result.code = TOP;
        return result;
    endfunction

    task automatic expect_result(input int reset_steps, input int signal_steps);
        upcoming.push_back(outcome(reset_steps, signal_steps));
    endtask

    int results;

    always @(posedge clk)
        if (checking && valid === 1'b1) begin
            checks++;
            results++;
            if (planned.size() == 0) begin
                fail($sformatf("valid after edge %0d of the case, and no result was planned", case_edge));
            end else begin
                result_t result;
                result = planned.pop_front();
                if (code !== COUNTER_BITS'(result.code) || reset_miss !== result.reset_miss
                        || over_range !== result.over_range)
                    fail($sformatf("result %0d, reset_miss %b, over_range %b after edge %0d, planned %0d, %b, %b",
                                   $signed(code), reset_miss, over_range, case_edge,
                                   result.code, result.reset_miss, result.over_range));
            end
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
    logic plan_mode [0:SLOTS-1];

    task automatic new_plan(input logic level, input logic conversion_mode = 1'b0);
        for (int slot = 0; slot < SLOTS; slot++) begin
            plan_dec[slot] = level;
            plan_start[slot] = 1'b0;
            plan_rst_n[slot] = 1'b1;
            plan_mode[slot] = conversion_mode;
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

    // mode reads level from slot first on
    task automatic set_mode(input int first, input logic level);
        for (int slot = first; slot < SLOTS; slot++)
            plan_mode[slot] = level;
    endtask

    // A pixel converted in digital CDS from the start sampled at slot origin.
    // The latch keeps the reset ramp's decision while it rests and reads not
    // crossed again once the ramp has returned.
    task automatic pixel(input int origin, input int reset_steps, input int signal_steps);
        decide(origin, 1'b0);
        if (reset_steps != NEVER) begin
            decide(origin + RESET_STEP + reset_steps, 1'b1);
            decide(origin + RESET_END, 1'b0);
        end
        if (signal_steps != NEVER)
            decide(origin + SIGNAL_STEP + signal_steps, 1'b1);
    endtask

    // a crossing of the signal ramp kept inside the ramp at short lengths
    function automatic int inside_signal(input int steps);
        return steps < SIGNAL_CYCLES ? steps : SIGNAL_CYCLES - 1;
    endfunction

    task automatic close_case();
        if (planned.size() > 0) begin
            failures += planned.size();
            case_failures += planned.size();
            checks += planned.size();
            $display("%s: %0d planned results had no valid", case_name, planned.size());
            planned.delete();
        end
        if (case_failures > 0)
            $display("%s: %0d failed checks", case_name, case_failures);
    endtask

    task automatic run(input string name, input int edges);
        if (edges > SLOTS)
            $fatal(1, "case %s needs %0d edges, the plan holds %0d", name, edges, SLOTS);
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
                planned = upcoming;
                upcoming.delete();
            end

            dec = plan_dec[slot];
            start = plan_start[slot];
            rst_n = plan_rst_n[slot];
            mode = plan_mode[slot];
        end
    endtask

    // ANALOG CASES
    task automatic analog_cases();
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
    endtask

    // DIGITAL CASES
    task automatic digital_cases();
        int second;

        // codes at several levels
        new_plan(1'b0, 1'b1);
        pixel(0, 10, inside_signal(10));
        expect_result(10, inside_signal(10));
        run("digital_code_zero", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 11, inside_signal(10));
        expect_result(11, inside_signal(10));
        run("digital_code_minus_one", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 17, inside_signal(12));
        expect_result(17, inside_signal(12));
        run("digital_code_small_negative", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, ARM, inside_signal(ARM + 1));
        expect_result(ARM, inside_signal(ARM + 1));
        run("digital_code_one_first_armed", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, ARM, ARM);
        expect_result(ARM, ARM);
        run("digital_both_first_armed", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, RESET_CYCLES - 1, ARM);
        expect_result(RESET_CYCLES - 1, ARM);
        run("digital_code_most_negative", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 24, inside_signal(SIGNAL_CYCLES / 2));
        expect_result(24, inside_signal(SIGNAL_CYCLES / 2));
        run("digital_code_mid_scale", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 30, inside_signal(30 + TOP - 1));
        expect_result(30, inside_signal(30 + TOP - 1));
        run("digital_code_below_top", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 30, inside_signal(30 + TOP));
        expect_result(30, inside_signal(30 + TOP));
        run("digital_code_top", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 30, inside_signal(30 + TOP + 1));
        expect_result(30, inside_signal(30 + TOP + 1));
        run("digital_code_saturated", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, ARM, SIGNAL_CYCLES - 1);
        expect_result(ARM, SIGNAL_CYCLES - 1);
        run("digital_code_saturated_far", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 100, SIGNAL_CYCLES - 1);
        expect_result(100, SIGNAL_CYCLES - 1);
        run("digital_signal_last_decision", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, RESET_CYCLES - 1, inside_signal(50));
        expect_result(RESET_CYCLES - 1, inside_signal(50));
        run("digital_reset_last_decision", DIGITAL_RUN);

        // reset ramp with no lock
        new_plan(1'b0, 1'b1);
        pixel(0, NEVER, inside_signal(300));
        expect_result(NEVER, inside_signal(300));
        run("digital_reset_never_crosses", DIGITAL_RUN);

        // A very bright pixel during reset: the column has fallen 100 mV before the reset
        // ramp, which never reaches it, and the signal ramp crosses near that level.
        new_plan(1'b0, 1'b1);
        pixel(0, NEVER, inside_signal(400));
        expect_result(NEVER, inside_signal(400));
        run("digital_black_sun", DIGITAL_RUN);

        new_plan(1'b1, 1'b1);
        decide(RESET_END, 1'b0);
        decide(SIGNAL_STEP + inside_signal(60), 1'b1);
        expect_result(NEVER, inside_signal(60));
        run("digital_reset_crossed_from_start", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        decide(RESET_STEP + ARM - 1, 1'b1);
        decide(RESET_END, 1'b0);
        decide(SIGNAL_STEP + inside_signal(9), 1'b1);
        expect_result(NEVER, inside_signal(9));
        run("digital_reset_crossed_before_arm", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        decide(RESET_END, 1'b1);
        decide(SIGNAL_STEP - 10, 1'b0);
        decide(SIGNAL_STEP + inside_signal(30), 1'b1);
        expect_result(NEVER, inside_signal(30));
        run("digital_reset_crosses_after_return", DIGITAL_RUN);

        // signal beyond the ramp
        new_plan(1'b0, 1'b1);
        pixel(0, 10, NEVER);
        expect_result(10, NEVER);
        run("digital_signal_beyond_ramp", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 100, NEVER);
        expect_result(100, NEVER);
        run("digital_signal_beyond_ramp_late_reset", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 10, SIGNAL_CYCLES);
        expect_result(10, NEVER);
        run("digital_signal_crosses_at_end", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, NEVER, NEVER);
        expect_result(NEVER, NEVER);
        run("digital_both_ramps_missed", DIGITAL_RUN);

        new_plan(1'b1, 1'b1);
        expect_result(NEVER, NEVER);
        run("digital_crossed_throughout", DIGITAL_RUN);

        // glitching dec
        new_plan(1'b0, 1'b1);
        decide(RESET_STEP, 1'b1);
        decide(RESET_STEP + 1, 1'b0);
        decide(RESET_STEP + ARM, 1'b1);
        decide(RESET_END, 1'b0);
        decide(SIGNAL_STEP + inside_signal(20), 1'b1);
        expect_result(ARM, inside_signal(20));
        run("digital_glitch_reset_before_arm", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 30, inside_signal(40));
        decide(RESET_STEP + 31, 1'b0);
        decide(RESET_STEP + 32, 1'b1);
        decide(RESET_STEP + 33, 1'b0);
        decide(RESET_STEP + 34, 1'b1);
        decide(RESET_END, 1'b0);
        decide(SIGNAL_STEP + inside_signal(40), 1'b1);
        expect_result(30, inside_signal(40));
        run("digital_glitch_reset_after_lock", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 10, NEVER);
        for (int step = 0; step <= 20; step++)
            decide(SIGNAL_STEP + step, step % 2 == 0 ? 1'b1 : 1'b0);
        expect_result(10, ARM);
        run("digital_glitch_signal_at_arm", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 12, inside_signal(50));
        decide(SIGNAL_STEP + inside_signal(50) + 1, 1'b0);
        decide(SIGNAL_STEP + inside_signal(50) + 2, 1'b1);
        expect_result(12, inside_signal(50));
        run("digital_glitch_signal_after_lock", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, RESET_CYCLES - 1, inside_signal(20));
        decide(RESET_END, 1'b0);
        decide(RESET_END + 1, 1'b1);
        decide(RESET_END + 2, 1'b0);
        decide(SIGNAL_STEP - 1, 1'b1);
        decide(SIGNAL_STEP, 1'b0);
        decide(SIGNAL_STEP + inside_signal(20), 1'b1);
        expect_result(RESET_CYCLES - 1, inside_signal(20));
        run("digital_glitch_between_ramps", DIGITAL_RUN);

        // unknown dec
        new_plan(1'b0, 1'b1);
        decide(RESET_STEP - 3, 1'bx);
        decide(RESET_END, 1'b0);
        decide(SIGNAL_STEP + inside_signal(30), 1'b1);
        expect_result(NEVER, inside_signal(30));
        run("digital_x_in_reset_ramp", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        decide(RESET_STEP - 3, 1'bz);
        decide(RESET_END, 1'b0);
        decide(SIGNAL_STEP + inside_signal(30), 1'b1);
        expect_result(NEVER, inside_signal(30));
        run("digital_z_in_reset_ramp", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        decide(RESET_STEP - 4, 1'bx);
        decide(RESET_STEP + 20, 1'b1);
        decide(RESET_END, 1'b0);
        decide(SIGNAL_STEP + inside_signal(25), 1'b1);
        expect_result(20, inside_signal(25));
        run("digital_x_then_crossed_reset", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        decide(RESET_STEP - 4, 1'bz);
        decide(RESET_STEP + ARM, 1'b1);
        decide(RESET_END, 1'b0);
        decide(SIGNAL_STEP + inside_signal(7), 1'b1);
        expect_result(ARM, inside_signal(7));
        run("digital_z_then_crossed_reset", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 15, NEVER);
        decide(RESET_STEP + 1, 1'b1);
        decide(RESET_STEP + 10, 1'bx);
        decide(RESET_STEP + 11, 1'b1);
        decide(RESET_END, 1'b0);
        decide(SIGNAL_STEP + inside_signal(15), 1'b1);
        expect_result(11, inside_signal(15));
        run("digital_crossed_x_crossed_reset", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 10, NEVER);
        decide(SIGNAL_STEP - 2, 1'bx);
        expect_result(10, NEVER);
        run("digital_x_in_signal_ramp", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 10, NEVER);
        decide(SIGNAL_STEP - 2, 1'bz);
        expect_result(10, NEVER);
        run("digital_z_in_signal_ramp", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 10, NEVER);
        decide(SIGNAL_STEP - 2, 1'bx);
        decide(SIGNAL_STEP + ARM, 1'b1);
        expect_result(10, ARM);
        run("digital_x_then_crossed_signal", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 10, NEVER);
        decide(SIGNAL_STEP - 2, 1'bz);
        decide(SIGNAL_STEP + inside_signal(50), 1'b1);
        expect_result(10, inside_signal(50));
        run("digital_z_then_crossed_signal", DIGITAL_RUN);

        new_plan(1'b0, 1'b1);
        pixel(0, 10, NEVER);
        decide(SIGNAL_STEP + 1, 1'b1);
        decide(SIGNAL_STEP + 10, 1'bz);
        decide(SIGNAL_STEP + 11, 1'b1);
        expect_result(10, 11);
        run("digital_crossed_z_crossed_signal", DIGITAL_RUN);

        // start held for several clocks
        new_plan(1'b0, 1'b1);
        hold_start(0, 6);
        pixel(6, 14, inside_signal(21));
        expect_result(14, inside_signal(21));
        run("digital_start_held", DIGITAL_RUN + 6);

        // start during a conversion
        second = 40;
        new_plan(1'b0, 1'b1);
        hold_start(second, second);
        pixel(second, 12, inside_signal(20));
        expect_result(12, inside_signal(20));
        run("digital_start_in_autozero", second + DIGITAL_RUN);

        second = RESET_STEP + 30;
        new_plan(1'b0, 1'b1);
        pixel(0, 20, inside_signal(25));
        hold_start(second, second);
        pixel(second, 12, inside_signal(20));
        expect_result(12, inside_signal(20));
        run("digital_start_in_reset_ramp", second + DIGITAL_RUN);

        second = RESET_END + 10;
        new_plan(1'b0, 1'b1);
        pixel(0, 20, inside_signal(25));
        hold_start(second, second);
        pixel(second, 6, inside_signal(5));
        expect_result(6, inside_signal(5));
        run("digital_start_between_ramps", second + DIGITAL_RUN);

        second = SIGNAL_STEP + inside_signal(100);
        new_plan(1'b0, 1'b1);
        pixel(0, 20, NEVER);
        hold_start(second, second);
        pixel(second, 5, inside_signal(12));
        expect_result(5, inside_signal(12));
        run("digital_start_in_signal_ramp", second + DIGITAL_RUN);

        second = DCDS_LAST;
        new_plan(1'b0, 1'b1);
        pixel(0, 20, inside_signal(25));
        hold_start(second, second);
        pixel(second, 7, inside_signal(9));
        expect_result(7, inside_signal(9));
        run("digital_start_at_end", second + DIGITAL_RUN);

        second = DCDS_LAST + 1;
        new_plan(1'b0, 1'b1);
        pixel(0, 20, inside_signal(25));
        hold_start(second, second);
        pixel(second, 7, inside_signal(9));
        expect_result(20, inside_signal(25));
        expect_result(7, inside_signal(9));
        run("digital_start_after_end", second + DIGITAL_RUN);

        // reset during a conversion
        second = RESET_STEP + 30;
        new_plan(1'b0, 1'b1);
        pixel(0, 20, inside_signal(25));
        hold_reset(RESET_STEP + 20, RESET_STEP + 22);
        hold_start(second, second);
        pixel(second, 3, inside_signal(4));
        expect_result(3, inside_signal(4));
        run("digital_reset_in_reset_ramp", second + DIGITAL_RUN);

        second = SIGNAL_STEP + inside_signal(40);
        new_plan(1'b0, 1'b1);
        pixel(0, 20, inside_signal(25));
        hold_reset(second - 10, second - 9);
        hold_start(second, second);
        pixel(second, 33, inside_signal(4));
        expect_result(33, inside_signal(4));
        run("digital_reset_in_signal_ramp", second + DIGITAL_RUN);

        second = DCDS_LAST + 20;
        new_plan(1'b0, 1'b1);
        pixel(0, 20, inside_signal(25));
        hold_reset(DCDS_LAST, DCDS_LAST);
        hold_start(second, second);
        pixel(second, 8, inside_signal(9));
        expect_result(8, inside_signal(9));
        run("digital_reset_at_end", second + DIGITAL_RUN);

        second = DCDS_LAST + 20;
        new_plan(1'b0, 1'b1);
        pixel(0, 20, inside_signal(27));
        hold_reset(DCDS_LAST + 1, DCDS_LAST + 2);
        hold_start(second, second);
        pixel(second, 8, inside_signal(9));
        expect_result(20, inside_signal(27));
        expect_result(8, inside_signal(9));
        run("digital_reset_after_valid", second + DIGITAL_RUN);

        // results held through the next conversion
        second = DCDS_LAST + 5;
        new_plan(1'b0, 1'b1);
        pixel(0, 16, inside_signal(200));
        hold_start(second, second);
        pixel(second, 40, 9);
        expect_result(16, inside_signal(200));
        expect_result(40, 9);
        run("digital_back_to_back", second + DIGITAL_RUN);
    endtask

    // MODE CASES
    task automatic mode_cases();
        int second;
        int third;

        // analog, then digital, then analog again
        second = LAST + 12;
        third = second + DCDS_LAST + 12;
        new_plan(1'b0, 1'b0);
        decide(ARMED + 50, 1'b1);
        set_mode(second, 1'b1);
        hold_start(second, second);
        pixel(second, 18, inside_signal(78));
        set_mode(third, 1'b0);
        hold_start(third, third);
        decide(third, 1'b0);
        decide(third + ARMED + 20, 1'b1);
        expect_result(18, inside_signal(78));
        run("mode_analog_digital_analog", third + LAST + 12);

        // digital, then analog, then digital, each mode taken at start only
        second = DCDS_LAST + 3;
        third = second + LAST + 3;
        new_plan(1'b0, 1'b1);
        pixel(0, 25, inside_signal(31));
        set_mode(1, 1'b0);
        set_mode(RESET_END, 1'bx);
        set_mode(SIGNAL_STEP + 3, 1'b0);
        hold_start(second, second);
        set_mode(second + 1, 1'b1);
        decide(second, 1'b0);
        decide(second + ARMED + 9, 1'b1);
        set_mode(third, 1'b1);
        hold_start(third, third);
        set_mode(third + 1, 1'bz);
        pixel(third, 44, inside_signal(4));
        expect_result(25, inside_signal(31));
        expect_result(44, inside_signal(4));
        run("mode_changes_after_start", third + DIGITAL_RUN);

        // an unknown mode at start reads analog CDS
        new_plan(1'b0, 1'bx);
        decide(ARMED + 7, 1'b1);
        run("mode_x_at_start", LAST + 8);

        new_plan(1'b0, 1'bz);
        decide(ARMED + 8, 1'b1);
        run("mode_z_at_start", LAST + 8);
    endtask

    // CASES
    initial begin
        repeat (3) @(posedge clk);
        #(DRIVE_DELAY);
        rst_n = 1'b1;
        checking = 1'b1;

        analog_cases();
        digital_cases();
        mode_cases();

        @(posedge clk);
        #(DRIVE_DELAY);
        close_case();

        if (cases_run != CASES)
            $fatal(1, "ran %0d cases of %0d", cases_run, CASES);
        $display("cases run: %0d, results checked against their plan: %0d", cases_run, results);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
