/* The same flip-flop in ps, with its indices and hold values in ps, for the flop Liberty check tests */
library ("flop_liberty_case") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    lu_table_template ("data_slew_clock_slew_3x3") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1("10, 500, 1500");
        index_2("10, 100, 500");
    }
    cell ("obm_case__dff_1") {
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.0651;
        }
        leakage_power () {
            when : "!CLK&!D&Q";
            value : 0.0652;
        }
        leakage_power () {
            when : "!CLK&D&!Q";
            value : 0.0653;
        }
        leakage_power () {
            when : "!CLK&D&Q";
            value : 0.0654;
        }
        leakage_power () {
            when : "CLK&!D&!Q";
            value : 0.0655;
        }
        leakage_power () {
            when : "CLK&!D&Q";
            value : 0.0656;
        }
        leakage_power () {
            when : "CLK&D&!Q";
            value : 0.0657;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 0.0658;
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("data_slew_clock_slew_3x3") {
                    index_1("10, 500, 1500");
                    index_2("10, 100, 500");
                    values("161.1, 161.2, 161.3", \
                           "332.1, 332.2, 332.3", \
                           "553.1, 553.2, 553.3");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("data_slew_clock_slew_3x3") {
                    index_1("10, 500, 1500");
                    index_2("10, 100, 500");
                    values("-81.1, -41.2, 21.3", \
                           "-212.2, -172.3, -109.4", \
                           "-403.7, -363.8, -300.9");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
