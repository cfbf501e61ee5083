Cells
=====

This guide describes the cells of the source library ``obm_lv`` and the cells
of the target library ``obm_hv`` that exist so far. Each source cell is drawn
on the lv272 row (``doc/templates.rst``), by hand in Magic or by a drawing
script, and has a schematic and a functional Verilog model beside its layout
in ``cells/lv/``. Each target cell is moved from its source cell by
``obmove retarget`` (``doc/retarget.rst``), and its schematic and Verilog
model in ``cells/hv/`` are written by hand.

Every logic cell has the four supply ports of the PDK's hd cells. VPWR and
VGND are the met1 rails. VPB is labelled on the n-well and VNB on the
substrate, and the tap cell ties them to the rails through the wells.


Summary
-------

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Width
     - Sites
   * - ``obm_lv__inv_1``
     - Y = !A
     - 1.38 um
     - 3
   * - ``obm_lv__tie``
     - HI = 1, LO = 0
     - 1.38 um
     - 3
   * - ``obm_lv__tap``
     - ties the n-well to VPWR and the substrate to VGND
     - 0.46 um
     - 1
   * - ``obm_lv__fill_1``
     - continues the rails, the n-well and the implant bands across one site
     - 0.46 um
     - 1
   * - ``obm_lv__fill_2``
     - the same across two sites
     - 0.92 um
     - 2
   * - ``obm_lv__tgff_1``
     - Q takes D on the rising edge of CLK
     - 11.96 um
     - 26
   * - ``obm_lv__pufbit_1``
     - Q is 0 while RST is high and holds the die's bit after RST falls
     - 7.82 um
     - 17


Ports
-----

Signal pins are on li1, and each covers the pin column k of the row's pin
columns (``pins`` in ``doc/templates.rst``) that the table gives.

.. list-table::
   :header-rows: 1

   * - Cell
     - Port
     - Direction
     - Pin column k
   * - ``obm_lv__inv_1``
     - A
     - input
     - 0
   * - ``obm_lv__inv_1``
     - Y
     - output
     - 2
   * - ``obm_lv__tie``
     - HI
     - output
     - 0
   * - ``obm_lv__tie``
     - LO
     - output
     - 2
   * - ``obm_lv__tgff_1``
     - CLK
     - input
     - 3
   * - ``obm_lv__tgff_1``
     - D
     - input
     - 6
   * - ``obm_lv__tgff_1``
     - Q
     - output
     - 23
   * - ``obm_lv__pufbit_1``
     - RST
     - input
     - 7 and 9
   * - ``obm_lv__pufbit_1``
     - Q
     - output
     - 0


Devices
-------

All lengths are in micrometres.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Model
     - W
     - L
     - Drain, gate, source
   * - ``obm_lv__inv_1``
     - mn
     - ``sky130_fd_pr__nfet_01v8``
     - 0.65
     - 0.15
     - Y, A, VGND
   * - ``obm_lv__inv_1``
     - mp
     - ``sky130_fd_pr__pfet_01v8_hvt``
     - 1.00
     - 0.15
     - Y, A, VPWR
   * - ``obm_lv__tie``
     - mp
     - ``sky130_fd_pr__pfet_01v8_hvt``
     - 0.42
     - 0.15
     - HI, LO, VPWR
   * - ``obm_lv__tie``
     - mn
     - ``sky130_fd_pr__nfet_01v8``
     - 0.42
     - 0.15
     - LO, HI, VGND

inv_1 uses the full height of both device bands, so its widths are the band
limits of the lv272 row. The devices of tgff_1 and pufbit_1 are listed in
their own sections below.


Tie cell
--------

The tie cell drives HI and LO through a gate, so no input of the block sits
directly on a rail. The PMOS pulls HI up while LO is low, and the NMOS pulls LO
down while HI is high. The only DC paths of HI and LO lead to VPWR and VGND, so
the one steady state is HI = VPWR and LO = VGND, and the cell draws no static
current beyond leakage.


Tap cell
--------

The tap cell has a p-tap above the VGND rail and an n-tap below the VPWR rail,
each joined to its rail by li1. It has only the ports VGND and VPWR, as the
PDK's ``sky130_fd_sc_hd__tapvpwrvgnd_1`` has. Its n-well is VPWR's net and its
substrate is VGND's, and Magic's ``lef write`` gives one pin for each net, so a
VPB or VNB port would have no pin of its own.

Its implants are the other way round from a logic cell. PSDM covers the p-tap
and NSDM covers the n-tap. The p-tap starts at ``taps.ptap_bottom``, so the
PSDM that Magic grows around it begins where the NSDM band of a flipped
neighbouring row ends, and the implants of the two rows meet edge to edge.


Fill cells
----------

fill_1 and fill_2 close the gaps of one and two sites that placement leaves
between cells. Each has only the rails with an mcon on every site, the n-well
of the row and the ports VGND and VPWR, as the tap cell has, and no device.
Its LEF class is CORE SPACER, so a placer uses it only to fill.

A fill cell carries every implant band of its row from side to side, and the
export draws them, because Magic grows implants only around diffusion. On the
hv407 row this matters. Every hv logic cell draws HVNTM and HVI to both sides,
so a gap of one site, 0.48 um, would leave them 0.48 um apart, where hvntm.2
and hvi.2 ask 0.7 um. The n-well of a gap would break nwell.2a in the same
way. The implant bands of a fill cell are those of ``[implants]`` in
``doc/templates.rst``, and they meet a neighbour's bands edge to edge.

The fill cells were moved onto the hv407 row with the first routed block and
before the other cells of the plan, because that block cannot pass DRC
without them (``doc/design_review.rst``, case B14). The rule table keeps their
site counts, since they have no shape that compaction could hold
(``[fixed_sites]`` in ``doc/retarget.rst``).

An HVNTM band of 0.48 um alone breaks hvntm.1, which asks 0.7 um. fill_1
therefore must not stand between two cells without HVNTM. The tap cell has
no MV n-diffusion, and it carries HVNTM only because hv407 names the band as
a marker, which every cell gets (``doc/templates.rst``). fill_1 may therefore
stand between two taps. The hv block ends its rows with fill_2
(``doc/block.rst``).


Flip-flop tgff_1
----------------

``obm_lv__tgff_1`` is a rising-edge D flip-flop built from transmission-gate
style latches, with the topology of Process Variation Aware D-Flip-Flop Design
using Regression Analysis, Fig. 2 and Table I. A two-stage clock buffer makes
``clkb``, the inverse of CLK, and ``clkd``, CLK delayed by two stages.

While CLK is low, the input clocked inverter drives the master node ``m1`` to
the inverse of D, the master-latch inverter drives ``m2``, and the slave latch
holds ``s1`` through its clocked inverter. When CLK rises, the input clocked
inverter turns off, the master-latch clocked inverter closes the master loop,
and the transmission gate passes ``m2`` to ``s1``. The slave-latch inverter
drives ``s2`` and the output inverter drives Q, so Q equals the D that was
present at the rising edge. The output inverter takes its input from ``s2``,
so the load on Q never reaches a storage node.

Each feedback stage is clocked off while its latch is written, so no stage
has to overpower a keeper. The cell draws no static current beyond leakage.

Devices
~~~~~~~

Each device carries the id of the paper's Table I, where the sizing loop finds
it. A clocked inverter is a stack of two devices in each row. The suffix ``a``
names the device that the data drives, next to the supply, and ``b`` names
the device that the clock drives, next to the output. The transmission gate is
``mn4`` and ``mp4``. All lengths are 0.15 um, and widths are in micrometres.

.. list-table::
   :header-rows: 1

   * - Paper id
     - Stage
     - NMOS
     - W
     - PMOS
     - W
     - Drain, gate, source (n, p)
   * - mn1/mp1
     - input clocked inverter
     - mn1a, mn1b
     - 0.42, 0.42
     - mp1a, mp1b
     - 0.42, 0.42
     - x1n D VGND, m1 clkb x1n; x1p D VPWR, m1 clkd x1p
   * - mn2/mp2
     - master-latch inverter
     - mn2
     - 0.42
     - mp2
     - 0.64
     - m2 m1 VGND; m2 m1 VPWR
   * - mn3/mp3
     - master-latch clocked inverter
     - mn3a, mn3b
     - 0.42, 0.42
     - mp3a, mp3b
     - 0.42, 0.42
     - x3n m2 VGND, m1 clkd x3n; x3p m2 VPWR, m1 clkb x3p
   * - mn4/mp4
     - transmission gate
     - mn4
     - 0.42
     - mp4
     - 0.42
     - s1 clkd m2; s1 clkb m2
   * - mn5/mp5
     - slave-latch inverter
     - mn5
     - 0.42
     - mp5
     - 0.64
     - s2 s1 VGND; s2 s1 VPWR
   * - mn6/mp6
     - slave-latch clocked inverter
     - mn6a, mn6b
     - 0.42, 0.42
     - mp6a, mp6b
     - 0.42, 0.42
     - x6n s2 VGND, s1 clkb x6n; x6p s2 VPWR, s1 clkd x6p
   * - mn7/mp7
     - output inverter
     - mn7
     - 0.65
     - mp7
     - 1.00
     - Q s2 VGND; Q s2 VPWR
   * - mn8/mp8
     - first clock-buffer stage
     - mn8
     - 0.42
     - mp8
     - 0.64
     - clkb CLK VGND; clkb CLK VPWR
   * - mn9/mp9
     - second clock-buffer stage
     - mn9
     - 0.42
     - mp9
     - 0.64
     - clkd clkb VGND; clkd clkb VPWR

The widths are those a cell designer gives a drive-1 flip-flop on this row.
The output inverter has the widths of inv_1. The master-latch and slave-latch
inverters and both clock-buffer stages have a 0.64 um PMOS, chosen to bring
their rise closer to their fall. Their delays are not measured until the cell
is characterised. Every device inside a latch loop and every
clocked device has the least width of the models, 0.42 um.

Layout
~~~~~~

The cell is 26 sites wide, against 16 for the PDK's
``sky130_fd_sc_hd__dfxtp_1``. The width is set by the poly pads, not by the
devices. The lv272 row puts every poly contact in its one NPC band, so the 16
pads of the cell lie in one line at least 0.48 um apart (poly.2). A pad whose
li leaves the band must also keep 0.34 um from the li of each contact beside
it (li.3). The four clocked columns, where the NMOS and the PMOS take opposite
clocks, need two pads each.

The cell has four horizontal met1 wires inside. ``clkd`` runs at y = 0.865 um,
``clkb`` at y = 1.235 um on the pads themselves, ``m1`` and ``s1`` at
y = 1.605 um, and ``m2`` and ``s2`` at y = 1.975 um. Drains of the two rows are
joined by vertical li.

Identity bit pufbit_1
---------------------

``obm_lv__pufbit_1`` is a latch whose state after reset is set by the
mismatch of its devices, so that each die reads its own bit. It has two
mirrored halves, ``a`` on the left and ``b`` on the right.

.. list-table::
   :header-rows: 1

   * - Node
     - While RST is high
     - After RST falls
   * - ``rstb``
     - low, from the reset inverter
     - high
   * - ``a`` and ``b``
     - both precharged to VPWR by ``mp_pre_a`` and ``mp_pre_b``, so their
       difference is zero
     - released together; the cross-coupled pair pulls one of them to VGND
       and holds the other at VPWR
   * - ``tail_a`` and ``tail_b``
     - cut from VGND by the footers ``mn_foot_a`` and ``mn_foot_b``
     - joined to VGND, which starts the regeneration
   * - Q
     - 0, since Q is the inverse of ``a``
     - 1 if ``a`` fell, 0 if ``b`` fell

The cell draws no static current beyond leakage. In reset the footers are
off, so no path joins VPWR to VGND, and the latch nodes sit at VPWR without
current. After release the latch is a pair of cross-coupled CMOS inverters
whose settled state leaves one device of each path off, and the reset
inverter and the output inverter are static CMOS.

Devices
~~~~~~~

All lengths are 0.15 um, and widths are in micrometres. The devices of the
right half mirror those of the left half.

.. list-table::
   :header-rows: 1

   * - Left half
     - Right half
     - Role
     - W
     - Drain, gate, source (left half)
   * - mn_rst_a, mp_rst_a
     - mn_rst_b, mp_rst_b
     - reset inverter, one finger in each half
     - 0.42, 0.64
     - rstb RST VGND; rstb RST VPWR
   * - mp_pre_a
     - mp_pre_b
     - precharge
     - 0.42
     - a rstb VPWR
   * - mp_latch_a, mn_latch_a
     - mp_latch_b, mn_latch_b
     - cross-coupled latch
     - 0.42, 0.42
     - a b VPWR; a b tail_a
   * - mn_foot_a
     - mn_foot_b
     - footer
     - 0.42
     - tail_a rstb VGND
   * - mn_out, mp_out
     - mn_dummy, mp_dummy
     - output inverter on ``a``, and its dummy on ``b``
     - 0.42, 0.64
     - Q a VGND; Q a VPWR

The output inverter sits outside the latch pair, and the dummy inverter gives
``b`` the same gate load that Q's inverter gives ``a``. The dummy's output is
the internal net ``dummy``, which nothing else uses.

Symmetry and what breaks it
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The devices, diffusion, poly, contacts and n-well of the right half are the
mirror of the left half about the centre line at x = 3.91 um.
``tests/test_drawing.py`` holds this layer by layer. The reset inverter's two
fingers share ``rstb`` on the centre line, and the two RST gates are joined by
poly under it.

The wiring cannot mirror exactly. ``a`` must reach the gates of the right half
and ``b`` those of the left half, so their wires cross the centre line. A wire
that crosses the centre line is its own mirror only if its net is its own
mirror, as ``rstb`` is, so ``a`` and ``b`` cannot both cross as mirror images.
``a`` crosses on met1 at y = 1.605 um, above the ``rstb`` wire at
y = 1.235 um, and ``b`` crosses on met1 at y = 0.865 um, below it. The two
wires have the same length, and each node has one long li strip, ``a`` in the
n row and ``b`` in the p row.

Each node also has one long li strip from its far contact row to its track,
``a`` in the n row and ``b`` in the p row. ``b``'s strip runs 0.34 um from
the pad and gate of ``mp_pre_b``, which are ``rstb``. An li stub of ``rstb``,
the size of a gate pad's li and joined to the ``rstb`` wire through one
contact, gives ``a``'s strip the same neighbour over the height of the pads,
0.34 um to its right. The right half has the mirror of the stub. Labels name
``a``, ``b`` and ``rstb`` on their n-side contacts, so that a netlist
extracted from a faulty copy still names the nets that the benches probe.

The table gives the wiring capacitance of each latch node in the netlist that
``signoff extract signoff/obm_lv.toml obm_lv__pufbit_1`` writes. Each figure
is the sum of the extracted capacitors between the node and the named net.
The device capacitances of the two nodes are equal, since their devices have
the same sizes and drain areas. All capacitors of the netlist add up to
9.29 fF.

.. list-table::
   :header-rows: 1

   * - To
     - ``a`` (fF)
     - ``b`` (fF)
   * - ``rstb``
     - 0.791
     - 0.816
   * - RST
     - 0.059
     - 0.037
   * - the other latch node
     - 0.177
     - 0.177
   * - VPWR and VPB
     - 0.602
     - 0.182
   * - VGND and VNB
     - 0.341
     - 0.738
   * - Q and ``dummy``
     - 0.080
     - 0.075
   * - its tail node
     - 0.006
     - 0.010
   * - Total
     - 2.055
     - 2.035

What breaks the symmetry is the coupling to the two nets that switch at
release, and each node's share of it. ``b`` couples 0.025 fF more to
``rstb``, which rises, and ``a`` couples 0.022 fF more to RST, which falls.
The balance bench measures what these differences do against the mismatch
of the latch, and ``doc/results.rst`` gives the share of each.


Drawing scripts
---------------

The layouts of tgff_1 and pufbit_1 are drawn by Python scripts in
``cells/lv/``, ``draw_tgff_1.py`` and ``draw_pufbit_1.py``, with the helpers
in ``cells/lv/drawing.py``. Each script places its columns by the spacing rules
of the row, draws every shape and overwrites its ``.mag`` file. The ``.mag``
files are committed beside their scripts. After you change a script, run
``make draw-lv`` and commit the new ``.mag``. ``tests/test_drawing.py`` fails
when a committed ``.mag`` differs from its script's output.

inv_1, tie, tap, fill_1 and fill_2 are drawn by hand in their ``.mag`` files.


Target cells
------------

inv_1, tie, tap, fill_1, fill_2, tgff_1 and pufbit_1 of ``obm_hv`` are moved
from their source cells onto the hv407 row. Their layout is ``build/mag/hv/obm_hv__NAME.mag``, which the
retargeter writes and which is not committed. Their schematics take the
widths that the rule table gives, the source W with a floor of 0.42 um, and
L = 0.50 um. The ports and their directions are those of the source cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Sites
     - Pin columns k
   * - ``obm_hv__inv_1``
     - 1.44 um
     - 3
     - A 1, Y 2
   * - ``obm_hv__tie``
     - 2.40 um
     - 5
     - HI 0, LO 2
   * - ``obm_hv__tap``
     - 0.96 um
     - 2
     -
   * - ``obm_hv__fill_1``
     - 0.48 um
     - 1
     -
   * - ``obm_hv__fill_2``
     - 0.96 um
     - 2
     -
   * - ``obm_hv__tgff_1``
     - 14.88 um
     - 31
     - CLK 3, D 6, Q 28
   * - ``obm_hv__pufbit_1``
     - 9.12 um
     - 19
     - Q 0, RST 8

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Model
     - W
     - L
     - Drain, gate, source
   * - ``obm_hv__inv_1``
     - mn
     - ``sky130_fd_pr__nfet_g5v0d10v5``
     - 0.65
     - 0.50
     - Y, A, VGND
   * - ``obm_hv__inv_1``
     - mp
     - ``sky130_fd_pr__pfet_g5v0d10v5``
     - 1.00
     - 0.50
     - Y, A, VPWR
   * - ``obm_hv__tie``
     - mp
     - ``sky130_fd_pr__pfet_g5v0d10v5``
     - 0.42
     - 0.50
     - HI, LO, VPWR
   * - ``obm_hv__tie``
     - mn
     - ``sky130_fd_pr__nfet_g5v0d10v5``
     - 0.42
     - 0.50
     - LO, HI, VGND

The devices of hv tgff_1 and pufbit_1 keep the ids and widths of their
source cells, at L = 0.50 um, with the models of the table above.
``cells/hv/obm_hv__tgff_1.spice`` and ``cells/hv/obm_hv__pufbit_1.spice``
list them.

The hv tap is two sites wide. Its n-tap keeps 0.33 um from each side, because
the hv407 n-well ends at the cell sides and must overlap an MV n-tap by that
much (diff/tap.19), and its p-tap keeps the template's 0.22 um.


Balance and release of pufbit_1
-------------------------------

pufbit_1 gives a die its bit only when its two halves are balanced, so that
device mismatch and not the drawing decides which latch node falls. Two
command benches of ``signoff`` judge the extracted cell in each library. You
find their rows at the end of ``signoff/obm_lv.toml`` and
``signoff/obm_hv.toml``, and their results in ``doc/results.rst``.

**Balance bench.** ``python3.11 -m obmove.puf balance`` releases the nominal
cell from reset in one ngspice session and bisects an offset x that it adds
to the delvto of mn_latch_a, until the bit flips. It finds mn_latch_a in the
netlist by its terminals (an NMOS with gate b and channel between a and
tail_a), because ``signoff extract`` renumbers devices. It reads the device's
own delvto first and adds x to it, so at ss the corner's threshold shift in
the model stays where it is. The span is plus and minus 500 mV and the
resolution 0.1 mV, which takes 14 steps after the two ends. The row divides x
by the sigma of the delvto difference of two latch NMOS devices, which the
bench takes from the PDK's mismatch formula for the device's W and L and
prints beside the figure. The bound is 0.1 pair sigmas at every corner.

``make benches`` compares the formula once with drawn dies. ``python3.11 -m
obmove.puf sigma-check`` draws 40 pairs of the device from the PDK's
``tt_mm`` models with seed 1 and fails when the spread of their delvto
differences lies outside the 99 % chi-square interval of the formula's
sigma, 0.72 to 1.29 times, the interval of 0.716 to 1.296 rounded inwards.

**Reset-release bench.** ``python3.11 -m obmove.release`` stores 1 and then 0
in the latch through switches on a and b, raises RST, lets it fall, and
judges each release in one transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``held``
     - The smaller over both stores of abs(v(a) - v(b)) / VDD just before RST
       rises
   * - ``equalised_mv``
     - The larger over both releases of abs(v(a) - v(b)) just before RST
       falls
   * - ``decide_ns``
     - The later over both releases of the time from the middle of RST's fall
       until abs(v(a) - v(b)) exceeds 0.9 VDD and Q is within 10 % of a
       rail, or the whole window when that never happens
   * - ``decided``
     - 1 when both releases decided within the window, else 0, so that a
       window no longer than the decide bound cannot hide a latch that never
       decides
   * - ``bit_1``, ``bit_0``, ``same_bit``
     - Q after each release, and 1 when the two agree
   * - ``bit``
     - The die's bit, for the bias row over samples

The nominal rows hold at both corners. The same rows over 40 mismatch samples
with signoff's fixed seeds run at tt, and a bias row bounds the share of
those dies that read 1 by 0.30 to 0.70, the 99 % binomial interval around 0.5
at 40 samples. The bench stands in for the logic and arcs of pufbit_1 through
its ``[[cell]]`` entry. Every node has a resistor of 1e12 ohm to ground
(``.option rshunt``), so that a gate left floating by a cut wire still
simulates.

**Reset-cut fault.** ``tests/faults/cut_puf_reset.patch`` cuts the met1 of
rstb on both sides of the centre line in the source cell. In each library,
lvs and the rows ``pufbit_held``, ``pufbit_decide`` and ``pufbit_decided``
must each fail on the cut. With the precharge and footer gates on floating wire, a and b both stay
at VPWR after either stored bit, so held falls to about zero and the latch
never decides.

``benches/pufbit_nodes.py`` stays as a designer's estimate from capacitance
sums. It gates nothing, and ``make benches`` no longer runs it.
