"""Liberty test cases."""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from obmove.char.liberty import Cell, Library, Pin, Table, Timing, write_library  # noqa: E402

# Grids of the specify case, chosen so that the point nearest 0.05 ns and 0.005 pF is an inner one
DELAY_SLEWS = [0.01, 0.03, 0.08, 0.5]
DELAY_LOADS = [0.001, 0.0065, 0.02, 0.1]
CONSTRAINT_SLEWS = [0.01, 0.04, 0.5]

DELAY = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT = ("constrained_pin_transition", "related_pin_transition")
WIDTH = ("related_pin_transition",)


def delay(values):
    return Table(DELAY, DELAY_SLEWS, values, DELAY_LOADS)


def constraint(values):
    return Table(CONSTRAINT, CONSTRAINT_SLEWS, values, CONSTRAINT_SLEWS)


def width(values):
    # Give one value per slew as a row of its own, as the flop characterisation does
    return Table(WIDTH, CONSTRAINT_SLEWS, [[value] for value in values])


def inverter():
    """Build inv_1 with one arc whose rise and fall at the chosen point lie off the 1 ps grid."""
    arc = Timing("A", "combinational", {
        "cell_rise": delay([[0.021, 0.034, 0.062, 0.221],
                            [0.027, 0.0414, 0.069, 0.228],
                            [0.043, 0.058, 0.085, 0.244],
                            [0.112, 0.129, 0.158, 0.316]]),
        "cell_fall": delay([[0.013, 0.019, 0.031, 0.094],
                            [0.017, 0.0236, 0.036, 0.099],
                            [0.026, 0.033, 0.046, 0.109],
                            [0.061, 0.07, 0.085, 0.149]]),
        "rise_transition": delay([[0.02, 0.044, 0.094, 0.411]] * 4),
        "fall_transition": delay([[0.011, 0.021, 0.047, 0.182]] * 4)},
        timing_sense="negative_unate")
    pins = [Pin("A", "input", rise_capacitance=0.0024, fall_capacitance=0.0023, max_transition=1.5),
            Pin("Y", "output", function="!A", max_capacitance=0.1, timings=[arc])]
    return Cell("obm_lv__inv_1", 3.7536, pins=pins, leakage=[("!A", 0.0034), ("A", 0.0059)])


def flop(name, setup, hold, high, low):
    """Build a flop with a clock-to-Q arc, setup, hold and pulse widths."""
    arc = Timing("CLK", "rising_edge", {
        "cell_rise": delay([[0.301, 0.318, 0.352, 0.531],
                            [0.305, 0.323, 0.357, 0.536],
                            [0.312, 0.33, 0.364, 0.543],
                            [0.371, 0.389, 0.423, 0.602]]),
        "cell_fall": delay([[0.262, 0.271, 0.289, 0.377],
                            [0.266, 0.275, 0.293, 0.381],
                            [0.273, 0.282, 0.3, 0.388],
                            [0.331, 0.34, 0.358, 0.446]]),
        "rise_transition": delay([[0.031, 0.052, 0.101, 0.418]] * 4),
        "fall_transition": delay([[0.022, 0.034, 0.061, 0.193]] * 4)})
    checks = [Timing("CLK", f"{kind}_rising", {"rise_constraint": constraint(tables[0]),
                                                "fall_constraint": constraint(tables[1])}, degrade_pct=10)
              for kind, tables in (("setup", setup), ("hold", hold))]
    pulse = Timing("CLK", "min_pulse_width", {"rise_constraint": width(high), "fall_constraint": width(low)},
                   degrade_pct=10)
    pins = [Pin("CLK", "input", clock=True, rise_capacitance=0.0021, fall_capacitance=0.002, timings=[pulse]),
            Pin("D", "input", rise_capacitance=0.0017, fall_capacitance=0.0016, timings=checks),
            Pin("Q", "output", function="IQ", max_capacitance=0.1, timings=[arc])]
    return Cell(name, 20.0192, pins=pins, flop=("CLK", "D"), leakage=[("CLK&D&Q", 0.021)])


def specify_library():
    """Build the library of the specify tests.

    tgff_1 has the larger setup on rise and the larger hold on fall, both
    positive. tgff_swapped has the larger setup on fall and a negative hold
    whose larger value is on rise. Every other point of a constraint table
    holds a larger value, so a wrong choice of point shows.
    """
    tgff = flop("obm_lv__tgff_1",
                setup=([[0.152, 0.141, 0.133], [0.144, 0.121, 0.125], [0.201, 0.188, 0.173]],
                       [[0.131, 0.126, 0.119], [0.129, 0.097, 0.115], [0.176, 0.162, 0.151]]),
                hold=([[0.031, 0.036, 0.044], [0.028, 0.013, 0.039], [0.062, 0.067, 0.075]],
                      [[0.058, 0.063, 0.071], [0.055, 0.042, 0.066], [0.089, 0.094, 0.102]]),
                high=[0.236, 0.211, 0.305], low=[0.201, 0.187, 0.276])
    swapped = flop("obm_case__tgff_swapped",
                   setup=([[0.112, 0.104, 0.099], [0.108, 0.088, 0.093], [0.157, 0.149, 0.138]],
                          [[0.162, 0.151, 0.144], [0.158, 0.134, 0.139], [0.214, 0.201, 0.187]]),
                   hold=([[0.004, 0.009, 0.017], [0.001, -0.019, 0.012], [0.035, 0.04, 0.048]],
                         [[-0.011, -0.006, 0.002], [-0.014, -0.048, -0.003], [0.02, 0.025, 0.033]]),
                   high=[0.251, 0.226, 0.32], low=[0.214, 0.198, 0.287])
    tie = Cell("obm_lv__tie", 3.7536, pins=[Pin("HI", "output", function="1"), Pin("LO", "output", function="0")],
               leakage=[("", 2.5e-08)])
    tap = Cell("obm_lv__tap", 1.2512, pg_pins=["VGND", "VPWR"], cell_type="tap")
    return Library("obm_case__specify", "tt_025C_1v80", "tt", 1.8, 25.0,
                   "Generated by tests/cases/liberty/make_cases.py for the specify tests; do not edit",
                   [inverter(), tgff, swapped, tie, tap])


def cases():
    """Return the text of each case file by name."""
    return {"specify_case.lib": write_library(specify_library())}


def main():
    for name, text in cases().items():
        (HERE / name).write_text(text)
        print(f"wrote tests/cases/liberty/{name}")


if __name__ == "__main__":
    main()
