// calstep_ldo counter controller
`timescale 1ps/1ps

module calstep_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    output logic [57:0] en,
    output logic        dis
);

    localparam int RUN_LIMIT = 16;
    localparam int UNITS = 58;

    // Capture copies, six for the EN slices and one for each run counter
    localparam int EN_COPIES = 6;
    localparam int COPIES = EN_COPIES + 2;
    localparam int LOW_COPY = EN_COPIES;
    localparam int HIGH_COPY = EN_COPIES + 1;

    logic [COPIES-1:0] dec_q;
    logic              dec_valid;
    logic              armed;
    logic              stepped_eight;
    logic              dis_q;
    logic [4:0]        low_run;
    logic [4:0]        high_run;

    logic [COPIES-1:0] low;
    logic              sunk;
    logic              eight_up;
    logic [4:0]        low_run_next;
    logic [4:0]        high_run_next;
    logic              armed_low;
    logic              dis_high;
    logic [UNITS-1:0]  en_low;
    logic [UNITS-1:0]  en_high;
    logic [UNITS-1:0]  en_next;
    logic              count_rst_n;

    // Capture the held decision on the rising edge
    // DEC settles during evaluation, so the rising edge that starts the next
    // sample sees it settled for more than half a cycle. Eight copies of the
    // capture flop share DEC and each drives six to ten of the 71 registers
    // that wait for the decision. From a single flop the buffer tree to all
    // 71 took most of the half period at the slow corner. The copies sample
    // one net on one edge, so they can disagree only when DEC moves inside
    // their setup and hold window, where a single flop would be metastable
    // and could split its loads as well. keep stops synthesis from merging
    // the copies back into one flop.
    // dec_q has no reset, which leaves it a faster flop for the half period
    // that follows it. The falling-edge registers stay in reset until
    // dec_valid is set at the first rising edge after reset, so the unknown
    // dec_q is never taken before the first capture, and dec_valid adds no
    // gate to that half period.
    for (genvar copy = 0; copy < COPIES; copy++) begin : capture
        (* keep *)
        always_ff @(posedge clk)
            dec_q[copy] <= dec;
    end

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
                    eight_up ? {en[49:0], 8'hff} :
                               {en[56:0], 1'b1};

    // The first high decision after an eight-step takes back sixteen units,
    // the two eight-steps that the loop applies between the sample that sees
    // VOUT cross and the step that answers it.
    assign en_high = stepped_eight ? {16'h0000, en[57:16]} : {1'b0, en[57:1]};

    // Step the thermometer count
    // Every register below updates on the falling edge, half a cycle after
    // the capture, so the pass units move while the comparator precharges.
    for (genvar unit = 0; unit < UNITS; unit++) begin : choose
        assign en_next[unit] = low[unit * EN_COPIES / UNITS] ? en_low[unit] : en_high[unit];
    end

    always_ff @(negedge clk or negedge count_rst_n) begin
        if (!count_rst_n)
            en <= '0;
        else
            en <= en_next;
    end

    // Count low runs and arm the eight-step
    // The sixteenth low decision of a run arms, so only the seventeenth
    // and later ones step by eight after a disarm. An eight-step clipped at
    // 58 still marks stepped_eight, so the first high after it steps down by
    // sixteen as well.
    always_ff @(negedge clk or negedge count_rst_n) begin
        if (!count_rst_n) begin
            low_run       <= '0;
            armed         <= 1'b1;
            stepped_eight <= 1'b0;
        end else begin
            stepped_eight <= low[LOW_COPY] && eight_up;
            low_run       <= low[LOW_COPY] ? low_run_next : 5'd0;
            armed         <= low[LOW_COPY] ? armed_low : 1'b0;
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
            high_run <= low[HIGH_COPY] ? 5'd0 : high_run_next;
            dis      <= low[HIGH_COPY] ? 1'b0 : dis_high;
        end
    end

endmodule
