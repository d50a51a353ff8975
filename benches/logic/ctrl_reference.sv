// calstep_ctrl reference model
`timescale 1ps/1ps

module ctrl_reference (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    output logic [57:0] en,
    output logic        dis
);

    localparam int UNITS = 58;
    localparam int RUN_LIMIT = 16;

    logic decision;
    bit   captured;
    int   count;
    int   low_run;
    int   high_run;
    bit   armed;
    bit   last_eight;
    bit   sink_on;
    bit   sink_before;

    // Take one captured decision
    task automatic take(input logic low);
        bit sunk;
        int step;

        sunk = sink_on || sink_before;
        sink_before = sink_on;
        if (low) begin
            step = sunk ? 0 : (armed && low_run >= 2) ? 8 : 1;
            count = (count + step > UNITS) ? UNITS : count + step;
            last_eight = (step == 8);
            low_run++;
            if (low_run >= RUN_LIMIT)
                armed = 1'b1;
            high_run = 0;
            sink_on = 1'b0;
        end else begin
            step = last_eight ? 16 : 1;
            count = (count < step) ? 0 : count - step;
            last_eight = 1'b0;
            low_run = 0;
            armed = 1'b0;
            high_run++;
            if (high_run >= RUN_LIMIT)
                sink_on = 1'b1;
        end
    endtask

    // Capture DEC on the rising edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            captured <= 1'b0;
        else begin
            decision <= dec;
            captured <= 1'b1;
        end
    end

    // Step on the falling edge
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count = 0;
            low_run = 0;
            high_run = 0;
            armed = 1'b1;
            last_eight = 1'b0;
            sink_on = 1'b0;
            sink_before = 1'b0;
        end else if (captured)
            take(decision);
    end

    // Drive the thermometer code
    always_comb begin
        for (int unit = 0; unit < UNITS; unit++)
            en[unit] = (unit < count);
        dis = sink_on;
    end

endmodule
