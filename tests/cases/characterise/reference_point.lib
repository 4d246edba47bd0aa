library ("fostr__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("fostr__schmitt_inv_1") {
        leakage_power () {
            value : 0.0014526100;
            when : "A";
        }
        leakage_power () {
            value : 0.0028322800;
            when : "!A";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_fall ("del_1_5_4") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000, 1.0000000000, 2.5000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0040000000");
                    values("2.1100000000, 2.1200000000, 2.1300000000, 2.1400000000", \
                        "2.2100000000, 2.2200000000, 2.2300000000, 2.2400000000", \
                        "2.3100000000, 2.3200000000, 2.3300000000, 2.3400000000", \
                        "2.4100000000, 2.4200000000, 2.4300000000, 2.4400000000", \
                        "2.5100000000, 2.5200000000, 2.5300000000, 2.5400000000");
                }
                cell_rise ("del_1_5_4") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000, 1.0000000000, 2.5000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0040000000");
                    values("1.1100000000, 1.1200000000, 1.1300000000, 1.1400000000", \
                        "1.2100000000, 1.2200000000, 1.2300000000, 1.2400000000", \
                        "1.3100000000, 1.3200000000, 1.3300000000, 1.3400000000", \
                        "1.4100000000, 1.4200000000, 1.4300000000, 1.4400000000", \
                        "1.5100000000, 1.5200000000, 1.5300000000, 1.5400000000");
                }
                fall_transition ("del_1_5_4") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000, 1.0000000000, 2.5000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0040000000");
                    values("4.1100000000, 4.1200000000, 4.1300000000, 4.1400000000", \
                        "4.2100000000, 4.2200000000, 4.2300000000, 4.2400000000", \
                        "4.3100000000, 4.3200000000, 4.3300000000, 4.3400000000", \
                        "4.4100000000, 4.4200000000, 4.4300000000, 4.4400000000", \
                        "4.5100000000, 4.5200000000, 4.5300000000, 4.5400000000");
                }
                rise_transition ("del_1_5_4") {
                    index_1("0.0100000000, 0.1000000000, 0.5000000000, 1.0000000000, 2.5000000000");
                    index_2("0.0005000000, 0.0010000000, 0.0020000000, 0.0040000000");
                    values("3.1100000000, 3.1200000000, 3.1300000000, 3.1400000000", \
                        "3.2100000000, 3.2200000000, 3.2300000000, 3.2400000000", \
                        "3.3100000000, 3.3200000000, 3.3300000000, 3.3400000000", \
                        "3.4100000000, 3.4200000000, 3.4300000000, 3.4400000000", \
                        "3.5100000000, 3.5200000000, 3.5300000000, 3.5400000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }
}
