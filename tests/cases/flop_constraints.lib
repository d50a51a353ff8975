library ("capture_case") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        pin ("CLK") {
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.3000000000, 0.8000000000, 1.3000000000", \
                        "0.1000000000, 0.6000000000, 1.1000000000", \
                        "0.0000000000, 0.5000000000, 1.0000000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.2000000000, 0.4000000000, 0.6000000000", \
                        "0.2000000000, 0.4000000000, 0.6000000000", \
                        "0.2000000000, 0.4000000000, 0.6000000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("-0.1000000000, -0.1000000000, -0.1000000000", \
                        "-0.1000000000, -0.1000000000, -0.1000000000", \
                        "-0.1000000000, -0.1000000000, -0.1000000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 2.5000000000, 5.0000000000");
                    index_2("0.0100000000, 2.5000000000, 5.0000000000");
                    values("0.0500000000, 0.0500000000, 0.0500000000", \
                        "0.0500000000, 0.0500000000, 0.0500000000", \
                        "0.0500000000, 0.0500000000, 0.0500000000");
                }
                timing_type : "hold_rising";
            }
        }
    }
}
