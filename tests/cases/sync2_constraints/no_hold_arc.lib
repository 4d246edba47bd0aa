library ("fostr__tt_025C_1v80") {
    time_unit : "1ns";
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("fostr__schmitt_sync2_1") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("A") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.4, 1.5");
                    index_2("0.01, 0.6, 1.5");
                    values("0.1000, 0.1100, 0.1200", \
                        "0.1300, 0.5100, 0.1500", \
                        "0.1600, 0.1700, 0.1800");
                }
                fall_constraint ("vio_3_3_1") {
                    index_1("0.01, 0.4, 1.5");
                    index_2("0.01, 0.6, 1.5");
                    values("0.2000, 0.2100, 0.2200", \
                        "0.2300, 0.5300, 0.2500", \
                        "0.2600, 0.2700, 0.2800");
                }
            }
        }
    }
}
