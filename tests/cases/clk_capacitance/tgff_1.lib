/* Liberty case for the CLK capacitance testbench */
library ("case") {
    capacitive_load_unit (1, "pf");
    cell ("obm_lv__tgff_1") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0019;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0014;
        }
        pin ("Q") {
            direction : "output";
        }
    }
}
