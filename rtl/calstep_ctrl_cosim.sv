// calstep_ctrl cosimulation wrapper
`timescale 1ps/1ps

// The d_cosim shim for Verilator reads each port with a 32-bit shift, so no port is
// wider than 31 bits or has a high index above 30, and it lists ports of one
// width class in their declared order. dis rides in the lower port so that
// both outputs are of one class. The output vector reads en[57] first, en[0]
// and dis last.
//
// Send every output XORed with a phase that toggles on each rising edge. An
// output event of d_cosim that falls beyond an abandoned analog timestep is
// lost, which left single pass units stuck on for microseconds. With the
// phase, a lost event corrupts its bit for at most one cycle. The testbench
// harness keeps its own copy of the phase in XSPICE flops and XORs it back.
module calstep_ctrl_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dec,
    output logic [28:0] en_upper,
    output logic [29:0] en_lower_dis
);

    logic [57:0] en;
    logic        dis;
    logic        phase;

    calstep_ctrl core (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .en    (en),
        .dis   (dis)
    );

    // Toggle the phase
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            phase <= 1'b0;
        else
            phase <= !phase;
    end

    assign en_upper     = en[57:29] ^ {29{phase}};
    assign en_lower_dis = {en[28:0], dis} ^ {30{phase}};

endmodule
