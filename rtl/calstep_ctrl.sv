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
    logic [4:0] low_run;
    logic [4:0] high_run;

    logic       low;
    logic       zero;
    logic       eight;
    logic [4:0] low_run_next;

    // Capture the held decision on the falling edge. This is the only flop
    // that samples dec, so a decision that moves while a rising edge samples
    // it can never split the count logic between up and down.
    // dec_valid keeps the reset value of dec_q from being taken as a high
    // decision when reset is released in the low phase of clk.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dec_q     <= 1'b0;
            dec_valid <= 1'b0;
        end else begin
            dec_q     <= dec;
            dec_valid <= 1'b1;
        end
    end

    // Decode the captured decision
    assign low   = dec_q;
    assign zero  = !en[0];
    assign eight = armed && (low_run >= 5'd2);
    assign low_run_next = (low_run == RUN_LIMIT[4:0]) ? low_run : low_run + 5'd1;

    // Step the thermometer count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            en <= '0;
        else if (dec_valid) begin
            if (!low)
                en <= {1'b0, en[59:1]};
            else if (eight)
                en <= {en[51:0], 8'hff};
            else
                en <= {en[58:0], 1'b1};
        end
    end

    // Count low runs and arm the eight-step
    // The sixteenth low decision of a run arms, so only the seventeenth
    // and later ones step by eight after a disarm.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            low_run <= '0;
            armed   <= 1'b1;
        end else if (dec_valid) begin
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

    // Count high decisions at zero count and drive the discharge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high_run <= '0;
            dis      <= 1'b0;
        end else if (dec_valid) begin
            if (low) begin
                high_run <= '0;
                dis      <= 1'b0;
            end else if (zero) begin
                if (high_run != RUN_LIMIT[4:0])
                    high_run <= high_run + 5'd1;
                if (high_run == RUN_LIMIT[4:0] - 5'd1)
                    dis <= 1'b1;
            end else
                high_run <= '0;
        end
    end

endmodule
