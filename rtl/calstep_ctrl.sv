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

    logic        low;
    logic        sunk;
    logic        eight_up;
    logic [4:0]  low_run_next;
    logic [4:0]  high_run_next;
    logic        armed_low;
    logic        dis_high;
    logic [59:0] en_low;
    logic [59:0] en_high;
    logic        count_rst_n;

    // Capture the held decision on the rising edge. DEC settles during
    // evaluation, so the rising edge that starts the next sample sees it
    // settled for more than half a cycle. This is the only flop that samples
    // dec, so a decision that moves while it is sampled can never split the
    // count logic between up and down.
    // dec_q has no reset, which leaves it a faster flop for the half period
    // that follows it. The falling-edge registers stay in reset until
    // dec_valid is set at the first rising edge after reset, so the unknown
    // dec_q is never taken before the first capture, and dec_valid adds no
    // gate to that half period.
    always_ff @(posedge clk)
        dec_q <= dec;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dec_valid <= 1'b0;
        else
            dec_valid <= 1'b1;
    end

    assign count_rst_n = rst_n && dec_valid;

    // Decode the captured decision
    assign low = dec_q;

    // Form the next state for either decision
    // Every term here comes from the falling-edge registers, which launch a
    // full period before the edge that takes them. Only the final choice
    // below waits for dec_q, which launches on the rising edge, half a period
    // before it. At the slow corner the half period cannot hold
    // the whole count logic after the capture.
    assign sunk          = dis || dis_q;
    assign eight_up      = armed && (low_run >= 5'd2);
    assign low_run_next  = (low_run == RUN_LIMIT[4:0]) ? low_run : low_run + 5'd1;
    assign high_run_next = (high_run == RUN_LIMIT[4:0]) ? high_run : high_run + 5'd1;
    assign armed_low     = armed || (low_run_next == RUN_LIMIT[4:0]);
    assign dis_high      = dis || (high_run == RUN_LIMIT[4:0] - 5'd1);

    // A low decision sampled while the sink was on adds no unit: the sink
    // alone pulled VOUT down, the first such decision turns it off, and a
    // unit added then would stay on for several cycles after the proportional
    // units have lifted VOUT. The sink follows dis half a cycle before the
    // next sample, so the sample after the one that turns it off was taken
    // with it still on (dis_q).
    assign en_low = sunk     ? en :
                    eight_up ? {en[51:0], 8'hff} :
                               {en[58:0], 1'b1};

    // The first high decision after an eight-step takes back sixteen units,
    // the two eight-steps that the loop applies between the sample that sees
    // VOUT cross and the step that answers it.
    assign en_high = stepped_eight ? {16'h0000, en[59:16]} : {1'b0, en[59:1]};

    // Step the thermometer count
    // Every register below updates on the falling edge, half a cycle after
    // the capture, so the pass units move while the comparator precharges.
    always_ff @(negedge clk or negedge count_rst_n) begin
        if (!count_rst_n)
            en <= '0;
        else
            en <= low ? en_low : en_high;
    end

    // Count low runs and arm the eight-step
    // The sixteenth low decision of a run arms, so only the seventeenth
    // and later ones step by eight after a disarm. An eight-step clipped at
    // 60 still marks stepped_eight, so the first high after it steps down by
    // sixteen as well.
    always_ff @(negedge clk or negedge count_rst_n) begin
        if (!count_rst_n) begin
            low_run       <= '0;
            armed         <= 1'b1;
            stepped_eight <= 1'b0;
        end else begin
            stepped_eight <= low && eight_up;
            low_run       <= low ? low_run_next : 5'd0;
            armed         <= low ? armed_low : 1'b0;
        end
    end

    // Count high runs and drive the discharge
    // The sink is about 1 mA and far slower than an eight-step, so it may turn
    // on at any count. A settled cycle joined by one flipped decision makes at
    // most fifteen highs and never reaches the sixteenth.
    always_ff @(negedge clk or negedge count_rst_n) begin
        if (!count_rst_n) begin
            high_run <= '0;
            dis      <= 1'b0;
            dis_q    <= 1'b0;
        end else begin
            dis_q    <= dis;
            high_run <= low ? 5'd0 : high_run_next;
            dis      <= low ? 1'b0 : dis_high;
        end
    end

endmodule
