library ("reader_tt_025C_1v80") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    default_wire_load_mode : top;
    /* templates
       shared by the tables below */
    lu_table_template ("del_3_4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.1000000000, 1.0000000000");
        index_2("0.0010000000, 0.0020000000, 0.0040000000, 0.0080000000");
    }
    cell ("reader_inv") {
        leakage_power () {
            value : 0.0014526100;
            when : "A";
        }
        leakage_power () {
            value : 0.0028322800;
            when : "A";
        }
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023020000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_3_4") {
                    values("2.1100000000, 2.1200000000, 2.1300000000, 2.1400000000", \
                        "2.2100000000, 2.2200000000, 2.2300000000, 2.2400000000", \
                        "2.3100000000, 2.3200000000, 2.3300000000, 2.3400000000");
                }
                cell_rise ("del_3_4") {
                    index_1("0.0200000000, 0.2000000000, 2.0000000000");
                    index_2("0.0030000000, 0.0060000000, 0.0120000000, 0.0240000000");
                    values("1.1100000000, 1.1200000000, 1.1300000000, 1.1400000000", \
                        "1.2100000000, 1.2200000000, 1.2300000000, 1.2400000000", \
                        "1.3100000000, 1.3200000000, 1.3300000000, 1.3400000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
    cell ("reader_nand2") {
        leakage_power () {
            value : 0.5000000000;
            when : "A&B";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                cell_rise ("del_3_4") {
                    values("3.1100000000, 3.1200000000, 3.1300000000, 3.1400000000", \
                        "3.2100000000, 3.2200000000, 3.2300000000, 3.2400000000", \
                        "3.3100000000, 3.3200000000, 3.3300000000, 3.3400000000");
                }
                related_pin : "A";
            }
            timing () {
                cell_rise ("del_3_4") {
                    values("4.1100000000, 4.1200000000, 4.1300000000, 4.1400000000", \
                        "4.2100000000, 4.2200000000, 4.2300000000, 4.2400000000", \
                        "4.3100000000, 4.3200000000, 4.3300000000, 4.3400000000");
                }
                related_pin : "A";
            }
        }
    }
}
