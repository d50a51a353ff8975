// calstep_ctrl self-checking testbench
`timescale 1ps/1ps

module ctrl_check_tb;

    localparam int PERIOD = 5000;
    localparam int UNITS = 58;
    localparam int RUN_LIMIT = 16;
    localparam int COMPARE_PS = 1000;
    localparam int CYCLE_LIMIT = 80000;
    localparam int MESSAGE_LIMIT = 10;
    localparam bit LOW = 1'b1;
    localparam bit HIGH = 1'b0;

    logic             clk = 1'b0;
    logic             rst_n = 1'b0;
    logic             dec = 1'b0;
    logic [UNITS-1:0] en;
    logic             dis;
    logic [UNITS-1:0] en_reference;
    logic             dis_reference;

    calstep_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .en    (en),
        .dis   (dis)
    );

    ctrl_reference reference (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .en    (en_reference),
        .dis   (dis_reference)
    );

    always #(PERIOD / 2) clk = ~clk;

    int  seed = 7;
    int  cycles = 0;
    int  mismatches = 0;
    int  misses = 0;
    int  messages = 0;
    time last_fall = 0;

    // Hold the decisions of the running case and the controller's answers
    bit decisions [$];
    bit period [$];
    int dec_index = -1;
    int counts [];
    bit discharges [];
    bit recorded [];

    // Tally the coverage of the running case
    int eight_steps;
    int take_backs;
    int top_cycles;
    int bottom_cycles;
    int sink_cycles;
    int sunk_lows;

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // Move DEC 1 to 2.5 ns after the rising edge, as the latch does
    function automatic int apply_delay();
        return 1000 + random_below(1501);
    endfunction

    function automatic bit thermometer(input logic [UNITS-1:0] code);
        logic [UNITS-1:0] next;

        next = code + 1'b1;
        return (next & code) == '0;
    endfunction

    function automatic int count_of(input logic [UNITS-1:0] code);
        if ($isunknown(code) || !thermometer(code))
            return -1;
        return $countones(code);
    endfunction

    task automatic miss(input string what);
        misses++;
        messages++;
        if (messages <= MESSAGE_LIMIT)
            $display("miss: %s", what);
    endtask

    // Compare every output bit with the reference
    task automatic compare();
        int wrong;

        wrong = 0;
        for (int unit = 0; unit < UNITS; unit++)
            if (en[unit] !== en_reference[unit])
                wrong++;
        if (dis !== dis_reference)
            wrong++;
        mismatches += wrong;
        if (wrong != 0) begin
            messages++;
            if (messages <= MESSAGE_LIMIT)
                $display("mismatch at %0t ps: en %b dis %b, reference en %b dis %b", $time, en, dis,
                         en_reference, dis_reference);
        end

        if (!rst_n && (en !== '0 || dis !== 1'b0))
            miss($sformatf("outputs not cleared in reset at %0t ps", $time));
        if (!$isunknown(en) && !thermometer(en))
            miss($sformatf("en %b is not a thermometer code at %0t ps", en, $time));
    endtask

    // Follow the captures so that each count is filed under its decision
    int captured_index = -1;
    bit capture_valid = 1'b0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            capture_valid <= 1'b0;
        else begin
            captured_index <= dec_index;
            capture_valid <= 1'b1;
        end
    end

    always @(negedge clk)
        last_fall = $time;

    always @(negedge clk) begin : monitor
        bit taken;
        int index;

        taken = rst_n && capture_valid;
        index = captured_index;
        #(COMPARE_PS);
        compare();
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "error: more than %0d cycles", CYCLE_LIMIT);
        if (taken && rst_n && index >= 0) begin
            if (index >= counts.size())
                $fatal(1, "error: decision %0d outside the case", index);
            if (recorded[index])
                $fatal(1, "error: decision %0d taken twice", index);
            recorded[index] = 1'b1;
            counts[index] = count_of(en);
            discharges[index] = (dis === 1'b1);
        end
    end

    // Check that the outputs move only at a falling edge or in reset
    always @(en or dis) begin
        if (rst_n === 1'b1 && $time != last_fall)
            miss($sformatf("outputs moved at %0t ps, away from a falling edge", $time));
    end

    // Build decision sequences
    task automatic add(input bit level, input int length);
        repeat (length) decisions.push_back(level);
    endtask

    task automatic add_to_period(input bit level, input int length);
        repeat (length) period.push_back(level);
    endtask

    task automatic add_period(input int flip);
        for (int k = 0; k < period.size(); k++)
            decisions.push_back(k == flip ? !period[k] : period[k]);
    endtask

    // Read the law off the decisions alone
    function automatic bit all_level(input int first, input int last, input bit level);
        if (first < 0)
            return 1'b0;
        for (int k = first; k <= last; k++)
            if (decisions[k] != level)
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic bit discharge_expected(input int k);
        return all_level(k - RUN_LIMIT + 1, k, HIGH);
    endfunction

    function automatic bit sunk(input int k);
        return discharge_expected(k - 1) || discharge_expected(k - 2);
    endfunction

    // Allow an eight-step after two lows while armed from reset or by sixteen lows
    function automatic bit eight_allowed(input int k);
        if (!all_level(k - 2, k, LOW))
            return 1'b0;
        return all_level(0, k, LOW) || all_level(k - RUN_LIMIT, k, LOW);
    endfunction

    function automatic bit eight_step(input int k);
        return k >= 0 && decisions[k] == LOW && eight_allowed(k) && !sunk(k);
    endfunction

    function automatic int longest_run(input int first, input bit level);
        int run;
        int longest;

        run = 0;
        longest = 0;
        for (int k = first; k < decisions.size(); k++) begin
            run = (decisions[k] == level) ? run + 1 : 0;
            if (run > longest)
                longest = run;
        end
        return longest;
    endfunction

    // Check the properties of the architecture on the controller's own counts
    task automatic check_properties(input string name, input int settled_from);
        int previous;
        int step;
        int wanted;

        previous = 0;
        for (int k = 0; k < decisions.size(); k++) begin
            if (!recorded[k])
                $fatal(1, "error: case %s: decision %0d was never taken", name, k);
            if (discharges[k] != discharge_expected(k))
                miss($sformatf("%s decision %0d: dis %0d at a high run of %0d", name, k, discharges[k],
                               longest_run(k < RUN_LIMIT ? 0 : k - RUN_LIMIT + 1, HIGH)));
            if (eight_step(k))
                eight_steps++;
            if (decisions[k] == HIGH && eight_step(k - 1))
                take_backs++;
            if (decisions[k] == LOW && sunk(k))
                sunk_lows++;
            if (counts[k] < 0) begin
                previous = -1;
                continue;
            end

            if (counts[k] == UNITS)
                top_cycles++;
            if (counts[k] == 0)
                bottom_cycles++;
            if (discharges[k])
                sink_cycles++;

            if (previous >= 0) begin
                step = counts[k] - previous;
                if (decisions[k] == LOW) begin
                    wanted = sunk(k) ? 0 : eight_allowed(k) ? 8 : 1;
                    if (wanted > UNITS - previous)
                        wanted = UNITS - previous;
                end else begin
                    wanted = eight_step(k - 1) ? -16 : -1;
                    if (wanted < -previous)
                        wanted = -previous;
                end

                if (settled_from >= 0 && k >= settled_from && (step > 1 || step < -1))
                    miss($sformatf("%s decision %0d: step %0d in a settled cycle", name, k, step));
                else if (step != wanted)
                    miss($sformatf("%s decision %0d: step %0d from %0d, law gives %0d", name, k, step, previous,
                                   wanted));
            end
            previous = counts[k];
        end
    endtask

    task automatic expect_state(input string name, input int k, input int count, input bit discharge);
        if (counts[k] != count || discharges[k] != discharge)
            miss($sformatf("%s decision %0d: count %0d dis %0d, expected %0d and %0d", name, k, counts[k],
                           discharges[k], count, discharge));
    endtask

    // Run the decisions from a reset asserted and released at the given phases
    // The first decision is applied while reset is held, so that the first
    // capture after the release takes it and no held decision slips in.
    task automatic run_case(input string name, input int settled_from, input int assert_ps, input int release_ps);
        int total;
        int start_cycles;
        int start_failures;

        total = decisions.size();
        if (total == 0 || assert_ps < 0 || assert_ps >= PERIOD || release_ps <= 0 || release_ps >= PERIOD)
            $fatal(1, "error: case %s is malformed", name);
        counts = new[total];
        discharges = new[total];
        recorded = new[total];
        eight_steps = 0;
        take_backs = 0;
        top_cycles = 0;
        bottom_cycles = 0;
        sink_cycles = 0;
        sunk_lows = 0;
        start_cycles = cycles;
        start_failures = mismatches + misses;

        @(posedge clk);
        #(assert_ps) rst_n = 1'b0;
        @(posedge clk);
        #(apply_delay());
        dec = decisions[0];
        dec_index = 0;
        @(posedge clk);
        #(release_ps) rst_n = 1'b1;

        for (int k = 1; k < total; k++) begin
            @(posedge clk);
            #(apply_delay());
            dec = decisions[k];
            dec_index = k;
        end
        @(posedge clk);
        #(apply_delay());
        dec_index = -1;
        @(posedge clk);

        check_properties(name, settled_from);
        $display("case %s: %0d decisions, reset at %0d ps, release at %0d ps, %0d cycles, %0d failures", name,
                 total, assert_ps, release_ps, cycles - start_cycles, mismatches + misses - start_failures);
        $display("  eight-steps %0d, take-backs %0d, cycles at %0d %0d, at 0 %0d, with dis %0d, sunk lows %0d",
                 eight_steps, take_backs, UNITS, top_cycles, bottom_cycles, sink_cycles, sunk_lows);
    endtask

    task automatic start(input bit level, input int length);
        decisions.delete();
        add(level, length);
    endtask

    // Settled cycles
    // Every pattern starts after seven lows and a high from reset. The high
    // takes back the last two start-up eight-steps and disarms, so single
    // steps are required from decision 8 on.
    localparam int SETTLED_FROM = 8;

    task automatic settled_pattern(input int kind);
        period.delete();
        case (kind)
            0: begin
                add_to_period(HIGH, 7);
                add_to_period(LOW, 7);
            end
            1: begin
                for (int length = 3; length <= 7; length++) begin
                    add_to_period(HIGH, length);
                    add_to_period(LOW, length);
                end
            end
            default: begin
                add_to_period(HIGH, 1);
                add_to_period(LOW, 7);
                add_to_period(HIGH, 7);
                add_to_period(LOW, 1);
                add_to_period(HIGH, 7);
                add_to_period(LOW, 7);
            end
        endcase
    endtask

    task automatic settled_case(input string name, input int flip);
        start(LOW, 7);
        add(HIGH, 1);
        add_period(-1);
        add_period(-1);
        add_period(flip);
        add_period(-1);
        add_period(-1);
        if (longest_run(SETTLED_FROM, LOW) >= RUN_LIMIT || longest_run(SETTLED_FROM, HIGH) >= RUN_LIMIT)
            $fatal(1, "error: case %s holds a run of sixteen", name);
        run_case($sformatf("%s, flip %0d", name, flip), SETTLED_FROM, 600 + 37 * flip, 4000);
    endtask

    // Random sequences
    task automatic biased_case(input string name, input int total);
        int low_percent;
        int length;

        decisions.delete();
        while (decisions.size() < total) begin
            case (random_below(5))
                0: low_percent = 95;
                1: low_percent = 5;
                2: low_percent = 80;
                3: low_percent = 20;
                default: low_percent = 50;
            endcase
            length = 50 + random_below(151);
            repeat (length)
                decisions.push_back(random_below(100) < low_percent);
        end
        run_case(name, -1, random_below(PERIOD), 1 + random_below(PERIOD - 1));

        // Require both ends of the count, so that a seed that stays inside them fails
        if (top_cycles == 0 || bottom_cycles == 0)
            miss($sformatf("%s: %0d cycles at %0d and %0d at 0", name, top_cycles, UNITS, bottom_cycles));
    endtask

    // Runs of one to seven, with one decision flipped in every eighth run
    // The run lengths lean against the drift of the count and the flips
    // alternate between low and high runs, so that the cycle stays clear of
    // both ends as a settled loop does.
    task automatic settled_random_case(input string name, input int total);
        int length;
        int flip;
        int run;
        int estimate;

        start(LOW, 7);
        add(HIGH, 1);
        run = 0;
        estimate = 26;
        while (decisions.size() < total) begin
            length = 1 + random_below(7);
            if (estimate > 40)
                length += (run % 2 == 1) ? -1 : 1;
            if (estimate < 20)
                length += (run % 2 == 1) ? 1 : -1;
            length = (length < 1) ? 1 : (length > 7) ? 7 : length;
            flip = (run % 8 == 4 + run / 8 % 2) ? random_below(length) : -1;
            estimate += ((run % 2 == 1) ? length : -length) + ((flip < 0) ? 0 : (run % 2 == 1) ? -2 : 2);
            for (int k = 0; k < length; k++)
                decisions.push_back((k == flip) ? (run % 2 == 0) : (run % 2 == 1));
            run++;
        end
        if (longest_run(SETTLED_FROM, LOW) >= RUN_LIMIT || longest_run(SETTLED_FROM, HIGH) >= RUN_LIMIT)
            $fatal(1, "error: case %s holds a run of sixteen", name);
        run_case(name, SETTLED_FROM, random_below(PERIOD), 1 + random_below(PERIOD - 1));
    endtask

    // Reset in the middle of runs
    // The last decision of the first part is held, so the run goes on until
    // reset is asserted at the given phase.
    task automatic reset_cases(input int assert_ps, input int release_ps);
        string phases;

        phases = $sformatf("reset at %0d ps", assert_ps);

        start(LOW, 3);
        add(HIGH, 1);
        add(LOW, 12);
        run_case($sformatf("low run before %s", phases), -1, 1500, 2000);
        start(LOW, 3);
        add(HIGH, 16);
        add(LOW, 1);
        run_case($sformatf("low run after %s", phases), -1, assert_ps, release_ps);
        expect_state("reset in a low run", 2, 10, 1'b0);

        start(LOW, 4);
        add(HIGH, 12);
        run_case($sformatf("high run before %s", phases), -1, 1500, 2000);
        start(HIGH, 16);
        add(LOW, 1);
        run_case($sformatf("high run after %s", phases), -1, assert_ps, release_ps);
        expect_state("reset in a high run", 14, 0, 1'b0);
        expect_state("reset in a high run", 15, 0, 1'b1);
        expect_state("reset in a high run", 16, 0, 1'b0);

        start(LOW, 30);
        run_case($sformatf("saturated run before %s", phases), -1, 1500, 2000);
        start(LOW, 1);
        add(HIGH, 1);
        run_case($sformatf("saturated run after %s", phases), -1, assert_ps, release_ps);
        expect_state("reset at the top", 0, 1, 1'b0);
        expect_state("reset at the top", 1, 0, 1'b0);
    endtask

    initial begin
        $display("calstep_ctrl against the reference model, seed %0d", seed);

        // Eight-steps after three lows from reset until the first high
        // The ninth low's eight-step ends exactly at the top, from 50 to 58.
        start(LOW, 9);
        add(HIGH, 40);
        add(LOW, 19);
        run_case("eight-steps from reset", -1, 1200, 4000);
        expect_state("eight-steps from reset", 7, 50, 1'b0);
        expect_state("eight-steps from reset", 8, 58, 1'b0);
        expect_state("eight-steps from reset", 9, 42, 1'b0);
        expect_state("eight-steps from reset", 48, 3, 1'b1);
        expect_state("eight-steps from reset", 50, 3, 1'b0);
        expect_state("eight-steps from reset", 64, 17, 1'b0);
        expect_state("eight-steps from reset", 67, 41, 1'b0);

        start(LOW, 3);
        add(HIGH, 1);
        add(LOW, 5);
        run_case("single steps after the first high", -1, 3100, 700);
        expect_state("single steps after the first high", 2, 10, 1'b0);
        expect_state("single steps after the first high", 3, 0, 1'b0);
        expect_state("single steps after the first high", 8, 5, 1'b0);

        // Eight-steps again after sixteen lows
        start(LOW, 3);
        add(HIGH, 1);
        add(LOW, 15);
        add(HIGH, 1);
        add(LOW, 18);
        run_case("eight-steps after sixteen lows", -1, 2400, 2600);
        expect_state("eight-steps after sixteen lows", 18, 15, 1'b0);
        expect_state("eight-steps after sixteen lows", 35, 30, 1'b0);
        expect_state("eight-steps after sixteen lows", 36, 38, 1'b0);
        expect_state("eight-steps after sixteen lows", 37, 46, 1'b0);

        // Runs of eight joined by a flipped decision make seventeen lows
        period.delete();
        add_to_period(HIGH, 1);
        add_to_period(LOW, 8);
        add_to_period(HIGH, 8);
        add_to_period(LOW, 1);
        add_to_period(HIGH, 8);
        add_to_period(LOW, 8);
        start(LOW, 7);
        add(HIGH, 1);
        add_period(-1);
        add_period(-1);
        add_period(0);
        add_period(-1);
        run_case("runs of eight joined into seventeen lows", -1, 800, 3300);
        expect_state("runs of eight joined into seventeen lows", 83, 34, 1'b0);
        expect_state("runs of eight joined into seventeen lows", 84, 42, 1'b0);
        expect_state("runs of eight joined into seventeen lows", 85, 26, 1'b0);

        // Count five eight-steps in start-up and one at the seventeenth low
        if (eight_steps != 6)
            miss($sformatf("runs of eight joined: %0d eight-steps, expected 6", eight_steps));

        // Take back sixteen after an eight-step
        start(LOW, 6);
        add(HIGH, 5);
        add(LOW, 3);
        add(HIGH, 3);
        run_case("take-back after eight-steps", -1, 4400, 1100);
        expect_state("take-back after eight-steps", 5, 34, 1'b0);
        expect_state("take-back after eight-steps", 6, 18, 1'b0);
        expect_state("take-back after eight-steps", 10, 14, 1'b0);
        expect_state("take-back after eight-steps", 13, 17, 1'b0);
        expect_state("take-back after eight-steps", 16, 14, 1'b0);

        start(LOW, 12);
        add(HIGH, 2);
        run_case("take-back after a clipped eight-step", -1, 200, 4800);
        expect_state("take-back after a clipped eight-step", 8, 58, 1'b0);
        expect_state("take-back after a clipped eight-step", 11, 58, 1'b0);
        expect_state("take-back after a clipped eight-step", 12, 42, 1'b0);
        expect_state("take-back after a clipped eight-step", 13, 41, 1'b0);

        // Discharge on at the sixteenth high, off at the first low
        start(LOW, 6);
        add(HIGH, 16);
        add(LOW, 3);
        run_case("dis at the sixteenth high", -1, 2600, 1900);
        expect_state("dis at the sixteenth high", 20, 4, 1'b0);
        expect_state("dis at the sixteenth high", 21, 3, 1'b1);
        expect_state("dis at the sixteenth high", 22, 3, 1'b0);
        expect_state("dis at the sixteenth high", 23, 3, 1'b0);
        expect_state("dis at the sixteenth high", 24, 4, 1'b0);

        start(LOW, 6);
        add(HIGH, 15);
        add(LOW, 1);
        run_case("no dis at fifteen highs", -1, 3700, 600);
        expect_state("no dis at fifteen highs", 20, 4, 1'b0);
        expect_state("no dis at fifteen highs", 21, 5, 1'b0);

        start(HIGH, 20);
        add(LOW, 1);
        add(HIGH, 1);
        run_case("dis from reset", -1, 4900, 100);
        expect_state("dis from reset", 14, 0, 1'b0);
        expect_state("dis from reset", 15, 0, 1'b1);
        expect_state("dis from reset", 19, 0, 1'b1);
        expect_state("dis from reset", 20, 0, 1'b0);

        start(HIGH, 10);
        add(LOW, 1);
        add(HIGH, 16);
        run_case("high run broken by a low", -1, 1000, 3000);
        expect_state("high run broken by a low", 25, 0, 1'b0);
        expect_state("high run broken by a low", 26, 0, 1'b1);

        // No unit for a low decision taken with the sink on
        start(LOW, 6);
        add(HIGH, 16);
        add(LOW, 1);
        add(HIGH, 1);
        add(LOW, 2);
        run_case("lows with the sink on", -1, 1700, 4200);
        expect_state("lows with the sink on", 22, 3, 1'b0);
        expect_state("lows with the sink on", 23, 2, 1'b0);
        expect_state("lows with the sink on", 24, 3, 1'b0);
        if (sunk_lows != 1)
            miss($sformatf("lows with the sink on: %0d sunk lows, expected 1", sunk_lows));

        // Saturation at both ends
        // The eight-step at decision 111 is clipped to four, from 54 to 58.
        start(LOW, 20);
        add(HIGH, 70);
        add(LOW, 70);
        add(HIGH, 3);
        run_case("saturation", -1, 2100, 2900);
        expect_state("saturation", 7, 50, 1'b0);
        expect_state("saturation", 8, 58, 1'b0);
        expect_state("saturation", 19, 58, 1'b0);
        expect_state("saturation", 20, 42, 1'b0);
        expect_state("saturation", 61, 1, 1'b1);
        expect_state("saturation", 62, 0, 1'b1);
        expect_state("saturation", 64, 0, 1'b1);
        expect_state("saturation", 89, 0, 1'b1);
        expect_state("saturation", 91, 0, 1'b0);
        expect_state("saturation", 105, 14, 1'b0);
        expect_state("saturation", 110, 54, 1'b0);
        expect_state("saturation", 111, 58, 1'b0);
        expect_state("saturation", 159, 58, 1'b0);
        expect_state("saturation", 160, 42, 1'b0);
        expect_state("saturation", 162, 40, 1'b0);

        // Reset in the middle of runs at several phases
        reset_cases(300, 4700);
        reset_cases(1250, 2500);
        reset_cases(2500, 1250);
        reset_cases(3900, 3900);
        reset_cases(4999, 1);

        // Settled cycles with one flipped decision anywhere
        for (int kind = 0; kind < 3; kind++) begin
            settled_pattern(kind);
            for (int flip = 0; flip < period.size(); flip++)
                settled_case(kind == 0 ? "runs of seven" : kind == 1 ? "runs of three to seven" :
                             "runs of seven joined", flip);
        end

        // Fifteen highs and fifteen lows joined by one flip
        settled_pattern(2);
        settled_case("fifteen highs joined", 15);
        if (longest_run(SETTLED_FROM, HIGH) != 15)
            $fatal(1, "error: fifteen highs joined holds a high run of %0d", longest_run(SETTLED_FROM, HIGH));
        settled_case("fifteen lows joined", 0);
        if (longest_run(SETTLED_FROM, LOW) != 15)
            $fatal(1, "error: fifteen lows joined holds a low run of %0d", longest_run(SETTLED_FROM, LOW));

        // Random decisions
        for (int round = 0; round < 4; round++)
            biased_case($sformatf("random biased runs %0d", round), 1500);
        for (int round = 0; round < 2; round++)
            settled_random_case($sformatf("random settled cycles %0d", round), 1500);

        $display("bench done: %0d cycles, %0d mismatched bits, %0d property misses", cycles, mismatches, misses);
        $display("failures = %0d", mismatches + misses);
        $finish;
    end

endmodule
