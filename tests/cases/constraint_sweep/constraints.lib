library ("kit_reference__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("D") {
            capacitance : 0.0019770000;
            clock : "false";
            direction : "input";
            fall_capacitance : 0.0019490000;
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.0020060000;
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1069805000, 0.3212057000, 0.6280091000", \
                        "-0.0047057000, 0.2034160000, 0.5028952000", \
                        "-0.0905618000, 0.1126771000, 0.4084941000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0569316000, 0.1710592000, 0.2459290000", \
                        "-0.0156921000, 0.0850078000, 0.1476706000", \
                        "-0.0478372000, 0.0479798000, 0.1045391000");
                }
                sim_opt : "runlvl=5 accurate=1";
                timing_type : "setup_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
            timing () {
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0395039000, -0.2390807000, -0.4958353000", \
                        "0.0721823000, -0.1261738000, -0.3914733000", \
                        "0.1507142000, -0.0427591000, -0.3092793000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0321797000, -0.1353210000, -0.1869974000", \
                        "0.0343405000, -0.0626973000, -0.1131530000", \
                        "0.0603822000, -0.0329935000, -0.0834492000");
                }
                sim_opt : "runlvl=5 accurate=1";
                timing_type : "hold_rising";
                violation_delay_degrade_pct : 10.000000000;
            }
        }
    }
}
