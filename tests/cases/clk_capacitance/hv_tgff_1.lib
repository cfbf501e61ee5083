/* Liberty case of the 5 V library for the CLK capacitance testbench */
library ("case_hv") {
    capacitive_load_unit (1, "pf");
    cell ("obm_hv__tgff_1") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0028;
        }
        pin ("Q") {
            direction : "output";
        }
    }
}
