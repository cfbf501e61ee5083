Sizing
======

``obmove size`` measures which transistors of a flip-flop set its worst-case
delay under mismatch. It follows Process Variation Aware D-Flip-Flop Design
using Regression Analysis, Sections II and III-A. For each virtual die it
measures the on-current of every pull-up and pull-down path and the least
D-to-Q delay over the D-to-CLK offset. It then fits the operation speed, the
inverse of that delay, to the currents by ordinary least squares.

This first part of the loop runs on the extracted ``obm_hv__tgff_1`` with
the widths that the rule table copies from ``obm_lv__tgff_1``. The Pelgrom
prediction and the width tuning of Sections III-B and III-C are not written
yet, and ``plan:sizing:obmove_size`` in ``signoff/pending`` stays open for
them.


Running it
----------

You normally run it through make::

    make size        # 40 dies at tt and ss, into build/size/tgff_1/
    make size-full   # 300 dies at tt and ss, into build/full/size/tgff_1/

``make size`` is a stage of ``make check``. It first extracts the hv cells,
then runs::

    build/venv/bin/python -m obmove.cli size --bench sizing/tgff_1.bench.toml \
        --config signoff/obm_hv.toml --netlist build/extracted/obm_hv__tgff_1.spice \
        --out build/size/tgff_1 --runs build/size/runs -j 2

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--bench``
     - bench settings and path variables of the cell
   * - ``--config``
     - sign-off configuration, whose corners and first Liberty file per corner the run takes
   * - ``--netlist``
     - the cell's netlist from ``signoff extract``
   * - ``--corners``
     - corner names, comma separated; every corner of the configuration by default
   * - ``--dies``
     - dies a corner; the bench's session size, 40, by default
   * - ``--seed``
     - seed of the first session; the bench's seed, 11, by default
   * - ``--out``
     - folder of ``CORNER/dies.csv`` and ``CORNER/report.txt``
   * - ``--runs``
     - folder of the ngspice decks and logs
   * - ``-j``
     - ngspice sessions at once, each on one thread

The run prints its progress, then each corner's report, and ends with
``size: done``. A run that cannot go on, or a check below that misses, ends
with a line that starts with ``size: FAILED:`` and exits with status 1.


The bench
---------

``sizing/tgff_1.bench.toml`` holds the settings. D and CLK are ramps with a
20 to 80 % slew of 0.5 ns, an index point of the setup table of the Liberty
files. Q drives 9.52 fF, the load index next to four D pins of tgff_1. The
threshold is half the supply, as in the characteriser. A faster slew such as
0.15 ns, which hv inv_1 gives into four D pins, was tried first. At ss it put
the least fall D-to-Q within a few picoseconds of a failed capture, where the
cycle before decided whether D was captured at all, so the search could not
run there.

Each corner runs two kinds of ngspice session, each on one thread.

1. The nominal session holds one copy of the cell with the corner's plain
   models (``tt`` or ``ss``). It measures the clock-to-Q with D settled
   3 ns before CLK, sweeps the offset from one D ramp before the CLK edge to a
   quarter ramp after it in 20 ps steps, and then searches the least D-to-Q
   of each edge as below. Its result starts the search of every die.
2. A Monte Carlo session holds 40 copies of the cell, each a virtual die,
   with the models of the corner's mismatch library (``tt_mm`` or ``ss_mm``)
   and a fixed seed, which the run prints. Each copy has its own D source and
   load, and CLK is shared. A run of 300 dies starts eight sessions with the
   seeds 11 to 18 and runs them side by side. The first session holds three
   more copies, which measure known dies again (see Checks).

The die numbers and seeds name a die. The same seed draws the same mismatch
at every corner, so die 3 of seed 11 at ss is die 3 of seed 11 at tt with
the slow models.


Path currents
-------------

The PDK's ``g5v0d10v5`` mismatch is a shift of each device's threshold,
``delvto``. The Monte Carlo session holds one twin of each path beside the
dies, with its gates and drain at the supply (NMOS) or at ground (PMOS), so
that ``|Vgs| = |Vds| = VDD``. For each die, the session reads the ``delvto`` of
the die's devices, sets each twin device to it with ``alter``, reads it back,
runs an operating point and reads the current of the twin's source. A series
stack is one path, and the PMOS stands for the transmission gate, as in the
paper, Section II-B. So the 24 devices become 17 variables.

The run finds each schematic device in the extracted netlist by its model,
gate, channel and bulk nets, because ``signoff extract`` renumbers the
devices. It stops if a device has no match or two, if the widths differ, or
if a device of the schematic is in no variable or in two.

.. list-table::
   :header-rows: 1

   * - Variable
     - Stage
     - Devices, from the rail
     - W (um)
   * - mn1
     - input clocked inverter, pull-down
     - mn1a, mn1b
     - 0.42, 0.42
   * - mp1
     - input clocked inverter, pull-up
     - mp1a, mp1b
     - 0.42, 0.42
   * - mn2
     - master-latch inverter, pull-down
     - mn2
     - 0.42
   * - mp2
     - master-latch inverter, pull-up
     - mp2
     - 0.64
   * - mn3
     - master-latch clocked inverter, pull-down
     - mn3a, mn3b
     - 0.42, 0.42
   * - mp3
     - master-latch clocked inverter, pull-up
     - mp3a, mp3b
     - 0.42, 0.42
   * - mp4
     - transmission gate (mn4 is left out)
     - mp4
     - 0.42
   * - mn5
     - slave-latch inverter, pull-down
     - mn5
     - 0.42
   * - mp5
     - slave-latch inverter, pull-up
     - mp5
     - 0.64
   * - mn6
     - slave-latch clocked inverter, pull-down
     - mn6a, mn6b
     - 0.42, 0.42
   * - mp6
     - slave-latch clocked inverter, pull-up
     - mp6a, mp6b
     - 0.42, 0.42
   * - mn7
     - output inverter, pull-down
     - mn7
     - 0.65
   * - mp7
     - output inverter, pull-up
     - mp7
     - 1.00
   * - mn8
     - first clock-buffer stage, pull-down
     - mn8
     - 0.42
   * - mp8
     - first clock-buffer stage, pull-up
     - mp8
     - 0.64
   * - mn9
     - second clock-buffer stage, pull-down
     - mn9
     - 0.42
   * - mp9
     - second clock-buffer stage, pull-up
     - mp9
     - 0.64

Every length is 0.50 um. ``doc/cells.rst`` gives the nets of each device.


Operation speed
---------------

D-to-Q runs from D's crossing of half the supply to Q's. It has a minimum over
the offset from D's edge to CLK's edge: a long offset adds its own length,
and a short one makes the latch slow to resolve. The run finds each die's
minimum on a 1 ps grid of offsets and fits a parabola through the lowest point
and its two neighbours. The speed is the inverse of the parabola's vertex.

The issue asks for a coarse sweep and then 1 ps steps around the
population's minimum. One transient tests every die at once, each at its own
offsets, so the search runs in rounds, and the nominal die's coarse sweep and
search stand in for the population's. Over the 40 dies of seed 11 at tt the
mean offset of the least rise D-to-Q was 82.4 ps against the nominal die's
82 ps, with a sigma of 5.5 ps over the dies.

1. The first round tests each die 4 ps either side of the nominal die's
   offset, which places the minimum better than 1 ps steps can on a flat
   curve.
2. Each later round tests the 1 ps neighbours of each die's lowest point.
   Where neither is known, it centres three steps where a parabola through the
   lowest point and its nearest measured points puts the minimum. Where one is
   known, it steps three points away from it.
3. A die whose lowest point has both neighbours is done. It tests the same
   points again while other dies go on, and its first result stands.

The search stops after six rounds with the dies that are not done named. A
lowest point beside a failed capture also stops the run, because its minimum
would lie on the slope of the failure.

Each round captures D high, lets D fall once at the first fall offset, and
then takes three rise tests and three fall tests in turn. Every test thus
follows a test of the other edge, because the cycle before moves D-to-Q. CLK
stays high 1.25 times the nominal clock-to-Q plus half a ramp, and D starts to
move 0.1 ns after CLK has fallen. ``benches/size_history.py``
measured the effect of the test before on four dies:

.. list-table::
   :header-rows: 1

   * - Test before
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - the other edge, 4 ps later
     - 0.001 ps
     - 0.003 ps
     - 0.006 ps
     - 0.014 ps
   * - the other edge, 20 ps later
     - 0.004 ps
     - 0.010 ps
     - 0.028 ps
     - 0.066 ps
   * - a cycle of held D
     - 0.43 ps
     - 0.24 ps
     - 1.98 ps
     - 1.04 ps

Each figure is the largest change of a die's D-to-Q against the same test
after the other edge at its nominal offset. Within a search the test before
moves by a few picoseconds, so the history adds at most a few hundredths of a
picosecond. The command was ``build/venv/bin/python benches/size_history.py
--corner tt`` (and ``--corner ss``).

The transients take a maximum step of 5 ps, where the plan asks for 1 ps
around the edges. ``benches/size_step.py`` ran the same tests on six dies at
the nominal offsets and 2 ps either side at several steps, and compared each
die with itself at 1 ps:

.. list-table::
   :header-rows: 1

   * - Step
     - tt shift
     - tt spread
     - ss shift
     - ss spread
   * - 5 ps
     - +0.217 ps
     - 0.017 ps
     - +0.160 ps
     - 0.016 ps
   * - 10 ps
     - +0.829 ps
     - 0.067 ps
     - +0.636 ps
     - 0.060 ps
   * - 20 ps
     - +2.739 ps
     - 0.340 ps
     - not run
     - not run

The shift moves every die alike, and the regression does not see it. The
spread over the dies is what the regression sees, and at 5 ps it stays below
0.02 ps against a sigma of 3 to 6 ps. The command was ``build/venv/bin/python
benches/size_step.py --corner tt`` (and ``--corner ss --steps 1,5,10``). A
full search of 40 dies at a 1 ps step was not run, and the row
``plan:sizing:one_ps_step`` of ``signoff/pending`` keeps the deviation open.

Each delay is measured from D's crossing, which the bench knows exactly, to
Q's crossing. ngspice prints 7 significant digits, which keeps 0.001 ps of a
delay near 1 ns. An absolute crossing time past 10 ns would keep only
0.01 ps.


Regression
----------

The run standardises each current and the speed over the dies, fits the speed
to the currents and a constant by ordinary least squares (statsmodels), and
drops the current with the largest p-value until every p-value lies below
0.001, the paper's significance level of Section IV-A. The constant is never
dropped and takes no part in that rule. It does this for the rise and the
fall edge apart. A regression with no current left stops the run, because it
would tune nothing. A current or speed without spread, or a p-value that is
not finite, also stops it.

For each kept current the report gives these figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - normalised
     - coefficient on the standardised values
   * - per uA
     - raw coefficient K_j, speed in 1/ns per microampere of the path
   * - p-value
     - of the term in the last fit
   * - share
     - share of the speed's variance, the normalised coefficient squared
   * - elasticity
     - K_j times the mean current over the mean speed, the share by which
       the speed moves when the path's current moves by a share

The share tells which device's mismatch spreads the delay. The elasticity
tells how much a wider device would speed the cell up, which is what the
width tuning of the second part spends area on.

At 40 dies, a term is kept only if it carries a large part of the variance.
The synthetic test at 40 dies and 17 currents, with three true terms, keeps a
term of 0.35 of the variance in 94 of 100 seeds, one of 0.20 in 73 and one of
0.12 in 41. A single true term among noise needs about 0.40 of the variance
to be kept in 85 % of seeds. A device that is not kept can therefore still
carry up to a tenth or so of the spread, and the kept set can change with the
seed.


Objective
---------

The objective is Equation (10), the root-sum-square of the rise and fall
mu + 3 sigma delays. The run computes it in two ways.

- From the sample, with the mean and sample sigma of the dies' least delays.
- From the regression, with the sample means and sigmas of the kept currents
  through Equations (4), (5) and (9), and the inverse of the mu - 3 sigma
  speed as the delay (Equations (11) and (12)).

Equation (4) carries the fit's constant here, mu_O = c + sum K_j mu_Ij,
because the paper's form without a constant does not hold for a fit with one.
The fit then returns the sample's mean speed, so the two ways agree in the
mean by construction and differ in sigma. Equation (5) holds only the part of
the spread that the kept currents explain. The report therefore gives the
speed's mean and sigma both ways for each edge, and beside them the square
root of R-squared times the sample sigma, which Equation (5) should match.


Checks
------

The run fails on any of these, after it has printed its report.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - each path current against the delvto of its devices, over the dies
     - multiple correlation of 0.99 or more, with each device's coefficient negative for NMOS and positive for PMOS
   * - die 0 and die 1, each measured again by a copy that takes every delvto of the die and searches on a grid moved by half a step
     - below 0.25 ps apart
   * - the nominal die, measured again by a copy in the Monte Carlo session that takes the delvto of the plain models
     - below 0.25 ps from the nominal session
   * - least D-to-Q of the nominal die over the sum of Liberty's setup and clock-to-Q
     - 0.95 or more
   * - least D-to-Q of the nominal die
     - at most setup plus 1.1 times clock-to-Q, plus 2 %

The last two rows compare the nominal die with a second simulation, the
corner's Liberty file at the same slews and load, which
``obmove.sizing.liberty_check`` interpolates. Liberty's setup is the offset at
which clock-to-Q has grown by 10 %, so the least D-to-Q over the offset lies
at or below setup plus 1.1 times clock-to-Q, and only the differences between
the two benches can lift it further. The ratio 0.95 keeps it from lying far
below the sum. These limits catch a factor of 2 on either side, and the rise
and fall edges swapped at tt and ss.

The synthetic test ``tests/test_sizing_regression.py`` runs the search and
the regression on known curves and currents and recovers the known terms,
coefficients and objective. The fault ``swap_min_max`` of
``signoff/obm_hv.toml`` applies ``tests/faults/swap_min_max.patch``, which
makes the search take the greatest point where it means the least. The
search then fails, and that test must fail with ``synthetic regression not
recovered``.


Results
-------

The figures come from ``make size``, which ran ``obmove size`` with 40 dies
of seed 11 at tt_025C_5v00 and ss_100C_4v50 on the extracted copied-width
cell. That run was on the 34-site layout of tgff_1, before the retargeter
density work. ``doc/results.rst`` gives the main figures of the same command
on the 31-site layout that ships now.

Kept devices
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Device
     - Normalised
     - p-value
     - Share
     - Elasticity
     - R-squared
   * - tt
     - rise
     - mn1
     - 0.596
     - 5.0e-05
     - 0.355
     - 0.579
     - 0.355
   * - tt
     - fall
     - mp1
     - 0.548
     - 1.4e-05
     - 0.300
     - 0.270
     - 0.555
   * - tt
     - fall
     - mp5
     - 0.486
     - 8.2e-05
     - 0.236
     - 0.298
     -
   * - ss
     - rise
     - mn1
     - 0.585
     - 7.8e-07
     - 0.343
     - 0.474
     - 0.657
   * - ss
     - rise
     - mn5
     - 0.469
     - 3.2e-05
     - 0.220
     - 0.338
     -
   * - ss
     - rise
     - mp2
     - 0.354
     - 9.9e-04
     - 0.126
     - 0.177
     -
   * - ss
     - fall
     - mp1
     - 0.689
     - 1.2e-09
     - 0.475
     - 0.336
     - 0.756
   * - ss
     - fall
     - mp5
     - 0.404
     - 4.1e-05
     - 0.163
     - 0.238
     -
   * - ss
     - fall
     - mn2
     - 0.350
     - 3.6e-04
     - 0.122
     - 0.300
     -

Which devices set the worst-case delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At both corners the input clocked inverter sets the worst-case delay most:
its NMOS stack mn1 for a rising D and its PMOS stack mp1 for a falling D.
Both are stacks of two 0.42 um devices that write the master node m1 on their
own. After them come the latch inverters that pass the new value on, the
slave-latch inverter (mp5 when D falls, and mn5 when D rises at ss) and the
master-latch inverter (mn2 when D falls and mp2 when D rises, both at ss).
Each kept device lies on the path of its own edge. The output inverter, the
largest devices of the cell, is not among them at 40 dies and carries 2 to 8 %
of the variance at 300 dies.

The clock buffers (mn8, mp8, mn9 and mp9) are not among the kept devices of
the 40-die run at either corner. mp9 came closest, with p-values of 0.002 at
tt and 0.004 at ss for the rising edge, against the limit of 0.001. The
300-die run below keeps mp9 for the rising edge at both corners, with 1.5 %
of the variance and an elasticity of 0.07 to 0.08, against 0.47 to 0.59 for
mn1. The second clock-buffer stage's pull-up thus matters a little, and the
other three buffer devices do not show at 300 dies either. At the least
D-to-Q the delay of the internal clocks adds to the clock-to-Q and takes the
same from the setup, so a buffer matters only to second order there.

300 dies
~~~~~~~~

``make size-full`` ran the same bench with 300 dies a corner, in eight
sessions of seeds 11 to 18, six at a time. It took 1634 s of simulation. With
seven times the dies it keeps the smaller terms too. This table gives every
kept term, by share of the variance.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Kept terms, with their share
     - R-squared
   * - tt
     - rise
     - mn1 0.287, mn5 0.104, mp4 0.068, mp2 0.062, mp7 0.057, mp5 0.033
       (negative), mp1 0.033 (negative), mn2 0.018 (negative), mp9 0.015
     - 0.683
   * - tt
     - fall
     - mp1 0.395, mp5 0.114, mn2 0.098, mp2 0.045 (negative), mn1 0.041
       (negative), mn7 0.020
     - 0.704
   * - ss
     - rise
     - mn1 0.278, mn5 0.155, mp4 0.106, mp2 0.097, mp7 0.079, mp5 0.032
       (negative), mp1 0.016 (negative), mp9 0.015, mn2 0.014 (negative)
     - 0.804
   * - ss
     - fall
     - mp1 0.467, mn2 0.140, mp5 0.138, mp2 0.040 (negative), mn7 0.022,
       mn1 0.022 (negative), mn5 0.009 (negative), mp4 0.008
     - 0.809

The devices of the 40-die run lead at 300 dies too. After them come the
transmission gate mp4 and the output inverter (mp7 when D rises, mn7 when it
falls), each on the path of its edge. A term marked negative is a device of
the other edge's path, whose stronger current slows the edge. The mean and
sigma of the least D-to-Q were 716.52 and 3.98 ps (rise) and 891.08 and
4.40 ps (fall) at tt, and 1009.50 and 5.40 ps and 1192.80 and 6.39 ps at ss.
The objective was 1161.20 ps by the sample and 1158.43 ps by the regression
at tt, and 1587.73 ps and 1585.70 ps at ss.

Speed and objective
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Mean (ps)
     - Sigma (ps)
     - mu + 3 sigma, sample (ps)
     - mu + 3 sigma, Equation (9) (ps)
   * - tt
     - rise
     - 716.53
     - 3.38
     - 726.67
     - 722.59
   * - tt
     - fall
     - 892.00
     - 3.90
     - 903.69
     - 900.62
   * - ss
     - rise
     - 1009.78
     - 4.74
     - 1024.00
     - 1021.68
   * - ss
     - fall
     - 1194.04
     - 5.85
     - 1211.60
     - 1209.50

The objective of Equation (10) is 1159.61 ps by the sample and 1154.67 ps by
the regression at tt, and 1586.37 ps and 1583.27 ps at ss. The regression
lies lower because Equation (5) holds only the explained part of the spread,
which for the rising edge at tt is 0.60 of the sample sigma.

Sigma over mean is 0.47 % at tt and 0.49 % at ss for both edges, within the
0.3 to 0.5 % that the plan's review found on 5 V chains and flip-flops.

Checks
~~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - tt
     - ss
   * - least multiple correlation of a twin's current with its delvto
     - 1.0000
     - 1.0000
   * - largest difference of a die measured twice
     - 0.004 ps
     - 0.017 ps
   * - nominal die in the Monte Carlo session against the nominal session
     - 0.007 ps
     - 0.039 ps
   * - nominal least D-to-Q, rise and fall
     - 716.37 ps, 891.09 ps
     - 1009.20 ps, 1192.74 ps
   * - least D-to-Q over Liberty's setup plus clock-to-Q, rise and fall
     - 1.078, 1.065
     - 1.073, 1.066
   * - ceiling of the least D-to-Q, rise and fall
     - 739.07 ps, 917.87 ps
     - 1042.46 ps, 1229.35 ps

Every check passed.
