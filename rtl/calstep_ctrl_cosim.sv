// calstep_ctrl cosimulation wrapper
`timescale 1ps/1ps

// Split en into two halves. The Icarus shim of ngspice's d_cosim passes at
// most 32 bits of a port, and a wider port hangs ngspice. The output vector
// reads en[59] first, en[0] last, then dis.
//
// Send every output XORed with a phase that toggles on each rising edge. An
// output event of d_cosim that falls beyond an abandoned analog timestep is
// lost, which left single pass units stuck on for microseconds. With the
// phase, a lost event corrupts its bit for at most one cycle. The testbench
// harness keeps its own copy of the phase in XSPICE flops and XORs it back.
module calstep_ctrl_cosim (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         dec,
    output logic [59:30] en_upper,
    output logic [29:0]  en_lower,
    output logic         dis
);

    logic [59:0] en;
    logic        dis_core;
    logic        phase;

    calstep_ctrl core (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .en    (en),
        .dis   (dis_core)
    );

    // Toggle the phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= 1'b0;
        else
            phase <= !phase;
    end

    assign en_upper = en[59:30] ^ {30{phase}};
    assign en_lower = en[29:0] ^ {30{phase}};
    assign dis      = dis_core ^ phase;

endmodule
