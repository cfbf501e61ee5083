/* The small flip-flop with no fall_power on pin D */
library ("flop_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    power_lut_template ("power_slew_3") {
        variable_1 : input_transition_time;
        index_1("0.01, 0.0531329, 0.5");
    }
    power_lut_template ("power_slew_load_3x3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.0531329, 0.5");
        index_2("0.0005, 0.00356533, 0.02");
    }
    power_lut_template ("power_load_slew_3x3") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_transition_time;
        index_1("0.0005, 0.00356533, 0.02");
        index_2("0.01, 0.0531329, 0.5");
    }
    cell ("obm_lv__tgff_1") {
        leakage_power () {
            when : "!CLK&!D&!Q";
            value : 0.058;
        }
        leakage_power () {
            when : "CLK&D&Q";
            value : 0.051;
        }
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            internal_power () {
                rise_power ("power_slew_3") {
                    values("0.0211, 0.0212, 0.0213");
                }
                fall_power ("power_slew_3") {
                    index_1("0.01, 0.0531329, 0.5");
                    values("0.0271, 0.0272, 0.0273");
                }
            }
        }
        pin ("D") {
            direction : "input";
            internal_power () {
                rise_power ("power_slew_3") {
                    index_1("0.01, 0.0531329, 0.5");
                    values("0.0131, 0.0132, 0.0133");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_slew_load_3x3") {
                    index_1("0.01, 0.0531329, 0.5");
                    index_2("0.0005, 0.00356533, 0.02");
                    values("0.0111, 0.0112, 0.0113", \
                           "0.0121, 0.0122, 0.0123", \
                           "0.0131, 0.0132, 0.0133");
                }
                fall_power ("power_load_slew_3x3") {
                    index_1("0.0005, 0.00356533, 0.02");
                    index_2("0.01, 0.0531329, 0.5");
                    values("0.0211, 0.0212, 0.0213", \
                           "0.0221, 0.0222, 0.0223", \
                           "0.0231, 0.0232, 0.0233");
                }
            }
        }
    }
}
