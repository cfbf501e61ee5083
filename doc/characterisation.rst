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
    make char-reference     # the PDK's inv_1, buf_2 and dfxtp_1, into build/lib/reference/
    make signoff-reference  # holds those to the PDK's own Liberty

``make char-lv`` first runs ``signoff extract signoff/obm_lv.toml`` on the
cells and on the PDK's ``sky130_fd_sc_hd__dfxtp_1``, then::

    build/venv/bin/python -m obmove.cli char --config signoff/obm_lv.toml \
        --cells cells/lv/cells.toml --lefs lef/lv --out build/lib/lv \
        --runs build/char/lv --library obm_lv -j 2 obm_lv__inv_1 obm_lv__tie ...

The corners come from the ``[[corner]]`` tables of the configuration, by name,
process, supply and temperature. Two corners with one name stop the run,
because their Liberty files would overwrite each other. ``cells/lv/cells.toml``
gives each cell's logic: its kind, its inputs and the Liberty function of each
output. The area comes from the SIZE of the cell's macro in its LEF.
``--lefs`` names a folder of ``CELL.lef`` files or one LEF of many macros,
such as the PDK's ``sky130_fd_sc_hd.lef``, which ``make char-reference`` uses
with ``cells/reference/cells.toml``.

Each cell at each corner is one job, and ``-j`` sets how many jobs run at
once. The flops start first, since each takes minutes, and the other cells
fill the cores around them. Every ngspice process runs with one thread in its own folder under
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
Each part of a cell ends with a ``part`` line that gives its seconds and the
CPU time of its ngspice process, and a flop ends with a ``parts`` line that
adds them up. These lines come from ``obm_lv__inv_1`` in a CI run, with the
lines of the other loads and midpoints left out::

    char obm_lv__inv_1 tt_025C_1v80: start
    char obm_lv__inv_1 tt_025C_1v80: part loading the models: 7.2 s, ngspice CPU 7.2 s
    char obm_lv__inv_1 tt_025C_1v80: part leakage of 2 input states: ngspice CPU 0.0 s
    char obm_lv__inv_1 tt_025C_1v80: A to Y, side none, load 0.0005 pF, 7 slews in 3 transients, 0.3 s
    char obm_lv__inv_1 tt_025C_1v80: A to Y, side none, midpoint 0.987985 ns kept
    char obm_lv__inv_1 tt_025C_1v80: A: 8 slews by 7 loads, 1 side states
    char obm_lv__inv_1 tt_025C_1v80: part delay, slew and energy tables: ngspice CPU 2.2 s
    char obm_lv__inv_1 tt_025C_1v80: done in 10 s

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - The line contains
   * - part
     - The part of the cell, its seconds and its ngspice CPU seconds.
   * - combinational load
     - The input and output, the side-input state, the load, the number
       of slews and transients and the seconds.
   * - flop clock-to-Q load
     - The load, the number of slews and transients and the seconds.
   * - midpoint
     - The midpoint slew and whether the table keeps it.
   * - setup or hold search
     - The kind, the D edge, the D and CLK slews, the result in ps, the
       number of steps and the seconds. A search whose first window missed
       says where it moves.
   * - pulse-width search
     - The pulse level, the level of D that it captures, the CLK slew, the
       result in ps, the number of steps and the seconds.

Each line is written whole in one system call, so the lines of jobs that run
at once do not run together on one line.


Sessions and batches
--------------------

Loading the PDK's models takes 8 to 10 s, longer than most simulations, so
each cell at each corner is one ngspice session, fed commands through a pipe.
The session holds three copies of the cell, each with its own supply, load
and input sources. It changes sources and loads with ``alter`` between analyses,
saves only the vectors that its measures read, and runs ``destroy all`` after
each analysis.

A delay table is simulated in batches. One transient holds one load at as
many slews as there are copies, so that one time step suits every copy in it.
A batch takes its settle time and its step from the edges that the batches
before it measured.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Setting
     - Rule
   * - Expected edges
     - From the two nearest slews of the same load, or from the same slew
       at the two loads below. Where neither is known, a coarse run with a
       20 ps step finds them first.
   * - Settle time
     - 1.25 times the longest expected delay plus 2.6 output slews, the
       time in which an RC edge comes within 2 % of its rail.
   * - Settle after a state-setting edge
     - 2.5 times the fastest clock-to-Q of the flop. A latch flip leaves a
       slow tail in the supply current, and with 1.5 times the tail of the
       edge that sets D low put 3 fJ into tgff_1's Q fall energy.
   * - Maximum step
     - The fastest expected output slew over 8, between 1 ps and 20 ps.
   * - Marks
     - Where it costs fewer time points, a flop's transient takes a 10 ps
       step and breakpoints over each output edge and the clock edge before
       it, instead of the fine step throughout.

A run checks its own result. An output that has not settled within 2 % of its
rail at the end of its slot doubles the settle time and runs again. A run
whose measured edges are faster than its step allows, or fall outside its
marks, runs again with the edges that it measured.

The geometric midpoint between each two slews is simulated at the smallest
and the largest load. A midpoint joins the table, and is simulated at every
load, where linear interpolation between its neighbours misses it by more
than 5 % and 2 ps in any delay or slew at one of those loads.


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

Energy
------

Energy is the charge drawn from the copy's own supply in a window, times the
supply, less the leakage of the state before the edge over the window. The
leakage comes from the cell's own leakage states, read first. Where the
output rises, the energy that the supply put on the load is also taken off,
computed from the load's own swing within the window. A window starts just
before its edge and lasts until the output has settled.

.. list-table:: Window of each energy
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Edge
     - The window covers
   * - CLK
     - rise
     - CLK rising with D and Q low, so that nothing but the clock path
       switches.
   * - CLK
     - fall
     - CLK falling with D low and the master holding 0, so that no latch
       changes.
   * - D
     - rise, fall
     - D moving while CLK is low. The master latch follows D in this window.
   * - Q
     - rise, fall
     - The CLK rising edge that moves Q, less the CLK pin's own rise energy at
       the same slew.
   * - combinational output
     - rise, fall
     - The input edge that moves the output, with the side inputs held.

A power tool adds the CLK pin's energy at every rising CLK edge, and a Q
pin's energy where Q also moves, so the Q table leaves out the CLK pin's
energy, as the PDK's dfxtp_1 does. The D table takes the master latch's flip
on D, where a D edge with CLK low causes it at once. The CLK fall table then
holds no flip, so that each flip is counted once.

The PDK's dfxtp_1 follows two other conventions. Its D figure fits D moving
while CLK is high, which is about five times smaller. It books half the
load's CV2 on each Q edge, where obmove books the whole CV2 on the rising
edge, so that its rise and fall differ from obmove's by half the CV2 in each
direction while their sum agrees. The comparison is in ``doc/results.rst``.

``signoff``'s arcs check compares each pin's rise plus fall energy only
roughly. For a Q pin it prints the supplies' whole energy of the CLK edge
beside the table's figure, for dfxtp_1 78.34 fJ against 39.69 fJ at a slew
of 10 ps and a load of 0.5 fF, and passes it. The tight check of the flop's
energies is therefore the project's own. ``benches/flop_energy.py``, which
``make benches`` runs on tgff_1 in both libraries, simulates each of the six
pin energies again with its own deck and windows at one grid point, and
fails a figure more than 15 % or 1 fJ away, a ratio of 1.8 or more either
way, an opposite sign and a swapped rise and fall.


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
delivers from the start of a full ramp until the cell has settled, divided by
the supply. The D capacitance of a flop is the larger of the values with CLK
low and with CLK high.

A combinational cell's leakage is the supply current at the operating point
of each input state. A flop holds each of its eight states for 10 ms and
takes the supply current averaged over the last millisecond, since a node
between two transistors that are both off settles only through leakage,
which takes hundreds of microseconds at 25 C. A state whose current moves by
more than 0.5 % between the last two milliseconds fails.


Setup, hold and pulse width
---------------------------

A search places one copy of the flop at each of three offsets of the D edge
against the CLK edge in one transient. A copy passes when Q reaches the new
level and its clock-to-Q is within 10 % of the reference, the clock-to-Q at a
long offset. The reference is simulated once for each kind, D edge and CLK
slew, as one more copy in the first transient of its first search.

The search keeps the interval between the last failing and the first passing
offset, and tries three offsets strictly inside it in the next transient,
until the interval is 1 ps wide. The result is the least offset above which
every copy passed. Near the boundary, the clock-to-Q rises above the
reference about exponentially. Where two copies captured late, the next
offsets therefore lie 1/50 of the interval apart, and no closer than 0.99 ps,
around the offset at which that curve crosses the limit, and evenly spaced
elsewhere. A transient watches Q until 1.5 times the reference, so that
late captures near the boundary guide the search. A search that has not closed
after 12 transients fails, and so does one whose first transient does not
fail at its low end and pass at its high end.

A fast CLK pulse first captures the old level, so that every copy starts from
a known Q. The pulse lasts one settle time, 1.5 times the fastest clock-to-Q,
and the test CLK edge starts at least one and a half settle times after it
falls, since internal nodes that still settle from it slow the clock-to-Q.
In a hold search, D moves to the level that it holds 50 ps after the pulse
falls, and rests there for three settle times before its edge starts. A slow
D edge that starts while the master still settles asks for more hold than
the cell needs. Setup is the time from the D edge's 50 %
point to the CLK edge's, and hold the time from the CLK edge to the D edge.
The least pulse width is searched in the same way on the width between the
50 % points of the pulse, for both levels of D, and the table takes the
larger. A pulse narrower than its ramps is a triangle with the table's slope.

Each search starts from a window that its neighbours predict, and moves the
window where its first transient misses the boundary.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Search
     - First window
   * - Setup or hold, inside the grid
     - The plane through the three neighbours above and to the left, 15 ps
       each side.
   * - Setup or hold, first row or column
     - The neighbour, 150 ps each side.
   * - Setup or hold of D fall at the first point
     - D rise's first point, 150 ps each side.
   * - Hold, first row or column
     - The neighbour less the step that setup of the same D edge takes
       there, half that step or 30 ps each side, whichever is more.
   * - Pulse width
     - From 20 ps below the width at the slew before, to 150 ps plus 0.3
       times the longer ramp above it.
   * - Second level of D of a pulse width
     - From the first level's width upwards. Where that width already
       passes, it is the result.


Speed
-----

Each part of a cell prints the CPU time of its ngspice process, and a flop
ends with a line that adds up its parts. ``doc/results.rst`` gives the time
of tgff_1 at one corner with the command that measured it. Searches and table
rows have their own seconds in their progress lines, so you can see which
part of a slow run took the time.
