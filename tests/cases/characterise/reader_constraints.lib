library ("reader_constraints_tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("reader_dfrtp") {
        area : 25.0240000000;
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("1.1100000000, 1.1200000000, 1.1300000000", \
                        "1.2100000000, 1.2200000000, 1.2300000000", \
                        "1.3100000000, 1.3200000000, 1.3300000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("2.1100000000, 2.1200000000, 2.1300000000", \
                        "2.2100000000, 2.2200000000, 2.2300000000", \
                        "2.3100000000, 2.3200000000, 2.3300000000");
                }
                timing_type : "setup_rising";
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-3.1100000000, -3.1200000000, -3.1300000000", \
                        "-3.2100000000, -3.2200000000, -3.2300000000", \
                        "-3.3100000000, -3.3200000000, -3.3300000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-4.1100000000, -4.1200000000, -4.1300000000", \
                        "-4.2100000000, -4.2200000000, -4.2300000000", \
                        "-4.3100000000, -4.3200000000, -4.3300000000");
                }
                timing_type : "hold_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            timing () {
                cell_rise ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("5.1100000000, 5.1200000000, 5.1300000000", \
                        "5.2100000000, 5.2200000000, 5.2300000000", \
                        "5.3100000000, 5.3200000000, 5.3300000000");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_type : "falling_edge";
            }
        }
    }
}
