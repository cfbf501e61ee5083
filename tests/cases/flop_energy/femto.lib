/* The same flip-flop in fF, with fJ tables, for the energy testbench tests */
library ("flop_case_femto") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "ff");
    power_lut_template ("power_slew_3") {
        variable_1 : input_transition_time;
        index_1("0.01, 0.0531329, 0.5");
    }
    power_lut_template ("power_slew_load_3x3") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1("0.01, 0.0531329, 0.5");
        index_2("0.5, 3.56533, 20");
    }
    power_lut_template ("power_load_slew_3x3") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_transition_time;
        index_1("0.5, 3.56533, 20");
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
                    values("21.1, 21.2, 21.3");
                }
                fall_power ("power_slew_3") {
                    index_1("0.01, 0.0531329, 0.5");
                    values("27.1, 27.2, 27.3");
                }
            }
        }
        pin ("D") {
            direction : "input";
            internal_power () {
                rise_power ("power_slew_3") {
                    index_1("0.01, 0.0531329, 0.5");
                    values("13.1, 13.2, 13.3");
                }
                fall_power ("power_slew_3") {
                    index_1("0.01, 0.0531329, 0.5");
                    values("17.1, 17.2, 17.3");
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
                    index_2("0.5, 3.56533, 20");
                    values("11.1, 11.2, 11.3", \
                           "12.1, 12.2, 12.3", \
                           "13.1, 13.2, 13.3");
                }
                fall_power ("power_load_slew_3x3") {
                    index_1("0.5, 3.56533, 20");
                    index_2("0.01, 0.0531329, 0.5");
                    values("21.1, 21.2, 21.3", \
                           "22.1, 22.2, 22.3", \
                           "23.1, 23.2, 23.3");
                }
            }
        }
    }
}
