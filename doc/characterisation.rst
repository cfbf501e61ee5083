Characterisation
================

``obmove char`` simulates each cell of a library at each corner of its
sign-off configuration and writes one Liberty file per corner. It simulates
the netlist that ``signoff extract`` writes, so the tables describe the very
netlist that ``signoff`` re-simulates, with the PDK's ``libs.tech/combined``
models.


Running it
----------

You normally run it through make::

    make char-lv    # build/lib/lv/obm_lv__CORNER.lib
    make lib-lv     # copy them into lib/lv/ and regenerate the Verilog specify blocks
    make char-hv    # the same for obm_hv, into build/lib/hv/
    make lib-hv     # lib/hv/, the specify blocks of cells/hv/ and sizing/tgff_1.toml

``make char-lv`` first runs ``signoff extract signoff/obm_lv.toml`` on the
cells and on the PDK's ``sky130_fd_sc_hd__dfxtp_1``, then::

    build/venv/bin/python -m obmove.cli char --config signoff/obm_lv.toml \
        --cells cells/lv/cells.toml --lefs lef/lv --out build/lib/lv \
        --runs build/char/lv --library obm_lv -j 2 obm_lv__inv_1 obm_lv__tie ...

The corners come from the ``[[corner]]`` tables of the configuration, by name,
process, supply and temperature. Two corners with one name stop the run,
because their Liberty files would overwrite each other. ``cells/lv/cells.toml``
gives each cell's logic: its kind, its inputs and the Liberty function of each
output. The area comes from the SIZE of the cell's LEF.

Each cell at each corner is one job, and ``-j`` sets how many jobs run at
once. Every ngspice process runs with one thread in its own folder under
``build/char/``.

Before the first simulation, the run checks what it needs. It refuses a
``-j`` below 1. It creates the ``--out`` and ``--runs`` folders and writes
and removes a small file in each. It reads the extracted netlist and the LEF
of every named cell, and refuses a netlist whose ``.subckt`` of the cell has
no ``.ends``, since such a netlist was cut short. Each of these stops the run
at once with the option or the file named, so a wrong folder or a missing
input does not fail only after minutes of simulation.

A failed or unreadable simulation stops that cell. The message names the
deck, each netlist that the deck includes and the log, and quotes the first
error line that ngspice printed, which for a netlist it cannot load comes
before the first command. The run then fails without writing any Liberty
file.

``signoff/obm_lv.toml`` names the committed files in its corners and compares
them with the rebuilt ones in ``[[rebuilt]]``, so CI characterises again on
every run.


Progress
--------

The run prints one line for each cell and corner as it starts and ends, and
one for each step in between. Every line starts with ``char``, the cell and
the corner, so that you can tell apart the lines of jobs that run at once.
These lines come from a run of ``obm_lv__inv_1`` with ``-j 2``::

    char obm_lv__inv_1 tt_025C_1v80: start
    char obm_lv__inv_1 tt_025C_1v80: A to Y, side none, slew 0.0531329 ns, 7 loads, 2.6 s
    char obm_lv__inv_1 ss_100C_1v60: A to Y, side none, slew 0.122474 ns, 7 loads, 1.1 s
    char obm_lv__inv_1 tt_025C_1v80: A to Y, side none, slew 0.987985 ns (midpoint, kept), 7 loads, 0.7 s
    char obm_lv__inv_1 tt_025C_1v80: A: 8 slews by 7 loads, 1 side states
    char obm_lv__inv_1 tt_025C_1v80: leakage of 2 input states, 8.7 s
    char obm_lv__inv_1 tt_025C_1v80: done in 43 s

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - The line contains
   * - combinational table row
     - The input and output, the side-input state, the input slew, the
       number of loads and the seconds. A midpoint row also says whether
       the table keeps it.
   * - flop clock-to-Q row
     - The CLK slew, the number of loads and the seconds.
   * - setup or hold search
     - The kind, the D edge, the D and CLK slews, the result in ps, the
       number of steps and the seconds.
   * - pulse-width search
     - The pulse level, the level of D that it captures, the CLK slew, the
       result in ps, the number of steps and the seconds.
   * - leakage and pin capacitance
     - The number of states or the pin, and the seconds.

The time of a row or a search leaves out the seconds in which ngspice loads
the models for its bench. Each line is written whole in one system call, so
the lines of jobs that run at once do not run together on one line.


Sessions
--------

Loading the PDK's models takes several seconds, so each bench is one ngspice
session, fed commands through a pipe. The session changes its sources with
``alter`` between analyses, and runs ``destroy all`` after each one. A bench
holds several copies of the cell, one for each output load, each with its own
supply, so that one transient gives every load of a slew and the energy of
each copy apart.


Conventions
-----------

The Liberty header states these conventions.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Delay threshold
     - 50 % of the supply, on input and output
   * - Slew thresholds
     - 20 % and 80 % of the supply
   * - Input waveform
     - a straight ramp from rail to rail, whose 20 % to 80 % time is the
       table's slew
   * - Units
     - ns, V, mA, kOhm, nW and pF, with energy in pJ
   * - Supply and temperature
     - those of the corner, in ``operating_conditions``

Energy is the charge drawn from the copy's supply in a window around the
edge, times the supply, less the leakage of the state before the edge over
the window. Where the output rises, the energy that the supply put on the
load is also taken off, computed from the load's own swing within the
window.


What it writes
--------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Kind
     - Contents
   * - combinational
     - Delay and slew tables over input slew and output load for every
       input, the worst over the side states that let the output follow the
       input, rise and fall internal energy, input rise and fall capacitance
       at a slew of 0.1 ns, and leakage for every input state.
   * - tie
     - Its outputs with their constant functions, and its leakage.
   * - tap
     - Its area and its VGND and VPWR rails, as a physical-only cell.
   * - flop
     - Clock-to-Q delay and slew over CLK slew and Q load, setup and hold
       over D slew and CLK slew for both D edges, the least CLK pulse width
       high and low over CLK slew, internal energy of Q, CLK and D, the CLK
       and D capacitance, and leakage in each of the eight CLK, D and Q
       states.
   * - pufbit
     - Its pins with their directions and the RST capacitance. Q has no
       function and no arc, because its value after RST falls is set by
       mismatch.

The delay grid is the PDK's hd index for a drive of 1, slews from 0.01 to
1.5 ns and loads from 0.0005 to 0.181 pF. Between each two slews the run
simulates the geometric midpoint, and adds it to the table where linear
interpolation misses it by more than 5 % and 2 ps in any delay or slew.

Pin capacitance is charge over swing: the charge that the driving source
delivers during a full ramp, divided by the supply. The D capacitance of a
flop is the larger of the values with CLK low and with CLK high.


Setup, hold and pulse width
---------------------------

A search places one copy of the flop at each of 8 offsets of the D edge
against the CLK edge, and a ninth copy at a long offset as the reference, in
one transient. A copy passes when Q reaches the new level and its clock-to-Q
is within 10 % of the reference's. The search keeps the interval between the
last failing and the first passing offset, and tries 8 offsets strictly
inside it in the next transient, until the interval is 1 ps wide. The result
is the least offset above which every copy passed. A search that has not
closed after 12 transients fails, and so does one whose first transient does
not fail at its low end and pass at its high end. A fast CLK pulse first
captures the old level, so that every copy starts from a known Q.

Setup is the time from the D edge's 50 % point to the CLK edge's, and hold
the time from the CLK edge to the D edge. The least pulse width is searched
in the same way on the width between the 50 % points of the pulse, once with
Q rising and once with Q falling, and the table takes the larger. A pulse
narrower than its ramps is a triangle with the table's slope.


Speed
-----

Each search starts within 0.1 ns of the result of the last grid point and
falls back to the whole range where that interval does not hold the
boundary. A flop takes 48 searches at each corner: setup and hold for both D
edges at 9 pairs of slews, and the high and low pulse width for both levels
of D at 3 slews. In ``make lib-lv`` on three cores, tgff_1 took 366 s at
tt_025C_1v80, and the other cells under 30 s each.
