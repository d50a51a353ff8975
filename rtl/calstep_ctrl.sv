// calstep_ldo counter controller
`timescale 1ps/1ps

module calstep_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    output logic [59:0] en,
    output logic        dis
);

    localparam int RUN_LIMIT = 16;

    logic       dec_q;
    logic       dec_valid;
    logic       armed;
    logic       stepped_eight;
    logic       dis_q;
    logic [4:0] low_run;
    logic [4:0] high_run;

    logic       low;
    logic       eight_up;
    logic [4:0] low_run_next;

    // Capture the held decision on the rising edge. DEC settles during
    // evaluation, so the rising edge that starts the next sample sees it
    // settled for more than half a cycle. This is the only flop that samples
    // dec, so a decision that moves while it is sampled can never split the
    // count logic between up and down.
    // dec_valid keeps the reset value of dec_q from being taken as a high
    // decision at a falling edge before the first capture.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dec_q     <= 1'b0;
            dec_valid <= 1'b0;
        end else begin
            dec_q     <= dec;
            dec_valid <= 1'b1;
        end
    end

    // Decode the captured decision
    assign low          = dec_q;
    assign eight_up     = armed && (low_run >= 5'd2);
    assign low_run_next = (low_run == RUN_LIMIT[4:0]) ? low_run : low_run + 5'd1;

    // Step the thermometer count
    // Every register below updates on the falling edge, half a cycle after
    // the capture, so the pass units move while the comparator precharges.
    // The first high decision after an eight-step takes back sixteen units,
    // the two eight-steps that the loop applies between the sample that sees
    // VOUT cross and the step that answers it. A low decision sampled while
    // the sink was on adds no unit: the sink alone pulled VOUT down, the first
    // such decision turns it off, and a unit added then would stay on for
    // several cycles after the proportional units have lifted VOUT. The sink
    // follows dis half a cycle before the next sample, so the sample after
    // the one that turns it off was taken with it still on (dis_q).
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            en <= '0;
        else if (dec_valid) begin
            if (low && (dis || dis_q))
                en <= en;
            else if (low && eight_up)
                en <= {en[51:0], 8'hff};
            else if (low)
                en <= {en[58:0], 1'b1};
            else if (stepped_eight)
                en <= {16'h0000, en[59:16]};
            else
                en <= {1'b0, en[59:1]};
        end
    end

    // Count low runs and arm the eight-step
    // The sixteenth low decision of a run arms, so only the seventeenth
    // and later ones step by eight after a disarm. An eight-step clipped at
    // 60 still marks stepped_eight, so the first high after it steps down by
    // sixteen as well.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_run       <= '0;
            armed         <= 1'b1;
            stepped_eight <= 1'b0;
        end else if (dec_valid) begin
            stepped_eight <= low && eight_up;
            if (low) begin
                low_run <= low_run_next;
                if (low_run_next == RUN_LIMIT[4:0])
                    armed <= 1'b1;
            end else begin
                low_run <= '0;
                armed   <= 1'b0;
            end
        end
    end

    // Count high runs and drive the discharge
    // The sink is about 1 mA and far slower than an eight-step, so it may turn
    // on at any count. A settled cycle joined by one flipped decision makes at
    // most fifteen highs and never reaches the sixteenth.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_run <= '0;
            dis      <= 1'b0;
            dis_q    <= 1'b0;
        end else if (dec_valid) begin
            dis_q <= dis;
            if (low) begin
                high_run <= '0;
                dis      <= 1'b0;
            end else begin
                if (high_run != RUN_LIMIT[4:0])
                    high_run <= high_run + 5'd1;
                if (high_run == RUN_LIMIT[4:0] - 5'd1)
                    dis <= 1'b1;
            end
        end
    end

endmodule
