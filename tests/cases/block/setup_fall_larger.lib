/* Small Liberty of one flop whose largest setup lies in the fall_constraint table, under a larger hold */
library ("setup_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    cell ("obm_hv__tgff_1") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("timing_data_slew_clock_slew_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.10, 0.15", \
                           "0.20, 0.25");
                }
                fall_constraint ("timing_data_slew_clock_slew_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.10, 0.15", \
                           "0.40, 0.30");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("timing_data_slew_clock_slew_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.90, 0.95", \
                           "0.90, 0.95");
                }
                fall_constraint ("timing_data_slew_clock_slew_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.01, 0.5");
                    values("0.90, 0.95", \
                           "0.90, 0.95");
                }
            }
        }
    }
}
