/* Small Liberty of one flip-flop for the flop Liberty check tests */
library ("flop_liberty_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    lu_table_template ("data_slew_clock_slew_3x3") {
        variable_1 : constrained_pin_transition;
        variable_2 : related_pin_transition;
        index_1("0.01, 0.5, 1.5");
        index_2("0.01, 0.1, 0.5");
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
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.1, 0.5");
                    values("0.1611, 0.1612, 0.1613", \
                           "0.3321, 0.3322, 0.3323", \
                           "0.5531, 0.5532, 0.5533");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("data_slew_clock_slew_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.1, 0.5");
                    values("-0.0811, -0.0412, 0.0213", \
                           "-0.2122, -0.1723, -0.1094", \
                           "-0.4037, -0.3638, -0.3009");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
