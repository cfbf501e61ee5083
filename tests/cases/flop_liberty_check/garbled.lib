/* The flip-flop cut short inside its cell, for the flop Liberty check tests */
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
