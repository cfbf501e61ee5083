/* Liberty case in femtofarads for the CLK capacitance testbench */
library (case_ff) {
    capacitive_load_unit (1, ff);
    cell (obm_lv__tgff_1) {
        pin (CLK) {
            capacitance : 1.9;
        }
    }
}
