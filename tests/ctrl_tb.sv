// calstep_ctrl decision testbench
`timescale 1ps/1ps

module ctrl_tb;

    localparam int PERIOD = 5000;
    localparam int MAX_DECISIONS = 4096;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        dec = 1'b0;
    logic [57:0] en;
    logic        dis;

    int decisions [MAX_DECISIONS];
    int count = 0;
    int apply_ps = 1000;
    int release_ps = 4000;
    time last_fall = 0;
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
        if (apply_ps < 0 || apply_ps >= 2 * PERIOD)
            $fatal(1, "error: apply_ps must lie in 0 to %0d", 2 * PERIOD - 1);
        if (release_ps < 0 || release_ps >= PERIOD)
            $fatal(1, "error: release_ps must lie in 0 to %0d", PERIOD - 1);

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
    // Decision 0 is evaluated after the third rising edge and captured at the
    // first rising edge after reset is released. A transport delay lets a
    // decision land past the next rising edge, where it is captured a cycle late.
    initial begin
        #1;
        repeat (3) @(posedge clk);
        for (int k = 0; k < count; k++) begin
            dec <= #(apply_ps) decisions[k][0];
            @(posedge clk);
        end
    end

    // Stop if an output moves away from a falling edge
    always @(negedge clk)
        last_fall = $time;

    always @(en or dis) begin
        if (rst_n && $time != last_fall)
            $fatal(1, "error: outputs moved at %0t ps, not at a falling edge", $time);
    end

    // Print the outputs after each falling edge
    initial begin
        #1;
        repeat (4) @(posedge clk);
        for (int k = 0; k < count; k++) begin
            @(negedge clk);
            #1;
            $display("cycle %0d %b %b", k, en, dis);
        end
        $display("done %0d", count);
        $finish;
    end

endmodule
