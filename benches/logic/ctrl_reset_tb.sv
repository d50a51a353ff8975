// calstep_ctrl reset testbench
`timescale 1ps/1ps

module reset_lane #(
    parameter int LANE = 0,
    parameter int ASSERT_PS = 0,
    parameter bit LEVEL = 1'b0
) (
    input  logic clk,
    output int   unknown_bits,
    output bit   power_up_unknown,
    output bit   done
);

    localparam int PERIOD = 5000;
    localparam int UNITS = 58;
    localparam int PHASES = 25;
    localparam int ROUNDS = 3;
    localparam int RUNNING_CYCLES = 20;
    localparam int WATCH_DELAY_PS = 10;
    localparam int SAMPLE_PS = 1000;

    logic             rst_n = 1'b1;
    logic             dec = LEVEL;
    logic [UNITS-1:0] en;
    logic             dis;
    bit               watching = 1'b0;
    logic [UNITS:0]   seen = '0;
    int               seed = 7 + LANE;
    string            releases = "";

    calstep_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .en    (en),
        .dis   (dis)
    );

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    // Note every output bit that is not 0 or 1 while watched
    task automatic look();
        if ($isunknown({dis, en})) begin
            for (int bit_index = 0; bit_index < UNITS; bit_index++)
                if ($isunknown(en[bit_index]))
                    seen[bit_index] = 1'b1;
            if ($isunknown(dis))
                seen[UNITS] = 1'b1;
        end
    endtask

    always @(en or dis)
        if (watching)
            look();

    always #(SAMPLE_PS)
        if (watching)
            look();

    task automatic close_window();
        look();
        watching = 1'b0;
        unknown_bits += $countones(seen);
        seen = '0;
    endtask

    // Apply random decisions 1 to 2.5 ns after each rising edge, as the latch does
    task automatic run_random(input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #(1000 + random_below(1501));
            dec = (random_below(100) < 65);
        end
    endtask

    // Assert reset at this lane's phase with DEC at its level, release at another phase
    // The window of the previous round closes at the assertion and the next
    // opens just after it, so the outputs are watched from then to the end.
    // DEC turns random while reset is held, so that the first decision after
    // the release can be high or low whatever the level at the assertion.
    task automatic reset_round(input int release_ps);
        @(posedge clk);
        #(1000 + random_below(1501));
        dec = LEVEL;
        @(posedge clk);
        #(ASSERT_PS);
        if (watching)
            close_window();
        rst_n = 1'b0;
        #(WATCH_DELAY_PS);
        watching = 1'b1;
        look();

        @(posedge clk);
        #(1000 + random_below(1501));
        dec = random_below(2);
        @(posedge clk);
        #(release_ps);
        rst_n = 1'b1;
        run_random(RUNNING_CYCLES);
    endtask

    initial begin
        unknown_bits = 0;
        done = 1'b0;

        // Run from power-up without reset
        repeat (2) @(posedge clk);
        #(PERIOD / 2 + 1);
        power_up_unknown = $isunknown({dis, en});

        for (int round = 0; round < ROUNDS; round++) begin
            int release_ps;

            release_ps = ((LANE * 7 + round * 11 + 3) % PHASES) * PERIOD / PHASES;
            releases = {releases, $sformatf(" %0d", release_ps)};
            reset_round(release_ps);
            run_random(RUNNING_CYCLES);
        end
        close_window();
        $display("lane %0d: assert at %0d ps with DEC %0d, release at%s ps, %0d unknown bits", LANE, ASSERT_PS,
                 LEVEL, releases, unknown_bits);
        done = 1'b1;
    end

endmodule

module ctrl_reset_tb;

    localparam int PERIOD = 5000;
    localparam int PHASES = 25;
    localparam int LANES = 2 * PHASES;
    localparam int CYCLE_LIMIT = 1000;

    logic clk = 1'b0;
    int   unknown [LANES];
    bit   power_up_unknown [LANES];
    bit   done [LANES];

    always #(PERIOD / 2) clk = ~clk;

    // Place one controller for each assertion phase and DEC level
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        reset_lane #(
            .LANE      (lane),
            .ASSERT_PS ((lane % PHASES) * PERIOD / PHASES),
            .LEVEL     (lane / PHASES)
        ) tb (
            .clk              (clk),
            .unknown_bits     (unknown[lane]),
            .power_up_unknown (power_up_unknown[lane]),
            .done             (done[lane])
        );
    end

    function automatic bit all_done();
        for (int lane = 0; lane < LANES; lane++)
            if (!done[lane])
                return 1'b0;
        return 1'b1;
    endfunction

    initial begin
        int cycles;
        int total;
        int unknown_at_power_up;

        $display("calstep_ctrl reset in %0d lanes, %0d phases, DEC 0 and 1", LANES, PHASES);
        cycles = 0;
        while (!all_done()) begin
            @(posedge clk);
            cycles++;
            if (cycles > CYCLE_LIMIT)
                $fatal(1, "error: more than %0d cycles", CYCLE_LIMIT);
        end

        total = 0;
        unknown_at_power_up = 0;
        for (int lane = 0; lane < LANES; lane++) begin
            total += unknown[lane];
            unknown_at_power_up += power_up_unknown[lane];
        end
        $display("outputs unknown at power-up in %0d of %0d lanes, %0d cycles", unknown_at_power_up, LANES, cycles);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
