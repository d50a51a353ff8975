// calstep_ctrl decision testbench
`timescale 1ps/1ps

module ctrl_tb;

    localparam int PERIOD = 5000;
    localparam int MAX_DECISIONS = 4096;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dec = 1'b0;
    logic [59:0] en;
    logic        dis;

    int decisions [MAX_DECISIONS];
    int count = 0;
    int apply_ps = 1000;
    int release_ps = 4000;
    int first_edge;
    string path;

    calstep_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .en    (en),
        .dis   (dis)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Read the decision file
    initial begin
        int file;
        string token;

        if (!$value$plusargs("decisions=%s", path))
            $fatal(1, "error: no +decisions=FILE");
        void'($value$plusargs("apply_ps=%d", apply_ps));
        void'($value$plusargs("release_ps=%d", release_ps));
        if (apply_ps < 0 || apply_ps >= PERIOD || release_ps < 0 || release_ps >= PERIOD)
            $fatal(1, "error: apply_ps and release_ps must lie in 0 to %0d", PERIOD - 1);

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "error: cannot open %s", path);
        while ($fscanf(file, "%s", token) == 1) begin
            if (token != "0" && token != "1")
                $fatal(1, "error: decision %0d is '%s', not 0 or 1", count, token);
            if (count == MAX_DECISIONS)
                $fatal(1, "error: more than %0d decisions", MAX_DECISIONS);
            decisions[count] = (token == "1");
            count++;
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "error: %s holds no decisions", path);
        first_edge = (release_ps < PERIOD / 2) ? 3 : 4;
        $display("decisions %0d apply_ps %0d release_ps %0d", count, apply_ps, release_ps);
    end

    // Release reset after the third rising edge
    initial begin
        repeat (3) @(posedge clk);
        #(release_ps);
        $display("reset %b %b", en, dis);
        rst_n = 1'b1;
    end

    // Apply one decision per cycle, as the latch would
    // Cycle 0 is the cycle of the first falling edge after reset is released.
    initial begin
        #1;
        repeat (first_edge) @(posedge clk);
        for (int k = 0; k < count; k++) begin
            #(apply_ps);
            dec = decisions[k][0];
            @(posedge clk);
        end
    end

    // Print the outputs after each rising edge
    initial begin
        #1;
        repeat (first_edge) @(posedge clk);
        for (int k = 0; k < count; k++) begin
            @(posedge clk);
            #1;
            $display("cycle %0d %b %b", k, en, dis);
        end
        $display("done %0d", count);
        $finish;
    end

endmodule
