/* Small case of tests/test_sizing_liberty.py with 2x2 tables to interpolate by hand */
library ("case_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    cell ("case__tgff_1") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("constraint_2x2") {
                    index_1("0.1, 0.9");
                    index_2("0.1, 0.9");
                    values("-0.9, -0.9", \
                           "-0.9, -0.9");
                }
                fall_constraint ("constraint_2x2") {
                    index_1("0.1, 0.9");
                    index_2("0.1, 0.9");
                    values("-0.9, -0.9", \
                           "-0.9, -0.9");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("constraint_2x2") {
                    index_1("0.1, 0.9");
                    index_2("0.1, 0.9");
                    values("0.1, 0.2", \
                           "0.3, 0.5");
                }
                fall_constraint ("constraint_2x2") {
                    index_1("0.1, 0.9");
                    index_2("0.1, 0.9");
                    values("0.2, 0.3", \
                           "0.4, 0.6");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("delay_2x2") {
                    index_1("0.1, 0.9");
                    index_2("0.01, 0.03");
                    values("0.4, 0.6", \
                           "0.8, 1.2");
                }
                cell_fall ("delay_2x2") {
                    index_1("0.1, 0.9");
                    index_2("0.01, 0.03");
                    values("0.5, 0.7", \
                           "0.9, 1.3");
                }
            }
        }
    }
}
