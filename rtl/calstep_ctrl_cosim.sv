// calstep_ctrl cosimulation wrapper
`timescale 1ps/1ps

// Split en into two halves. The Icarus shim of ngspice's d_cosim passes at
// most 32 bits of a port, and a wider port hangs ngspice. The output vector
// reads en[59] first, en[0] last, then dis.
module calstep_ctrl_cosim (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         dec,
    output logic [59:30] en_upper,
    output logic [29:0]  en_lower,
    output logic         dis
);

    calstep_ctrl core (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .en    ({en_upper, en_lower}),
        .dis   (dis)
    );

endmodule
