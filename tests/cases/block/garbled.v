// A netlist cut short inside an instance, which Yosys cannot read

module idcap (CLK, RST, Q);
    input CLK;
    input RST;
    output [2:0] Q;

    obm_hv__inv_1 rst_invert (.A(RST), .Y(
