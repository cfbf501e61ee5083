Results
=======

This page gives the measured figures of the project, each with the command
that produced it.


CI time
-------

The command ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` ran on a clean
clone of main at the commit that reads each flop leakage state at its steady
state, so it used two cores and built its Python environment from nothing.
No other simulation ran on the machine during it. The times are those that
``make check`` prints for each stage, rounded to tenths of a minute. The run
passed in 1781 s. The last column gives the first run of the retargeter
density work for comparison, which passed in 1999 s.

.. list-table::
   :header-rows: 1

   * - Stage
     - What it runs
     - Time
     - Density work
   * - unit
     - Python environment set-up, then ``pytest`` (1023 tests and one
       expected failure)
     - 4.9 min
     - 4.9 min
   * - reference
     - ``signoff extract`` of the PDK's inv_1, buf_2 and dfxtp_1,
       ``obmove char`` of them, ``signoff run signoff/char_reference.toml``
       and ``benches/reference_errors.py``
     - 2.2 min
     - 2.4 min
   * - char_lv
     - export of seven cells, ``signoff extract`` of five of them and the
       PDK's dfxtp_1, then ``obmove char`` of the five cells at two corners
     - 3.3 min
     - 3.0 min
   * - block_lv
     - place and route, GDS, instance and wiring check and timing of the
       obm_lv block
     - 0.1 min
     - 0.1 min
   * - obm_lv
     - ``signoff run signoff/obm_lv.toml`` with its four faults, the routed
       check and ``benches/flop_liberty_check.py``
     - 2.2 min
     - 1.5 min
   * - char_hv
     - retarget and export of seven cells, ``signoff extract`` of five,
       then ``obmove char`` of the five cells at two corners
     - 3.1 min
     - 2.6 min
   * - block_hv
     - the same as block_lv for obm_hv
     - 0.1 min
     - 0.2 min
   * - obm_hv
     - ``signoff run signoff/obm_hv.toml`` with its six faults, five of
       which build the cells again from a patched copy, the routed check and
       ``benches/flop_liberty_check.py``
     - 3.5 min
     - 3.4 min
   * - size
     - ``obmove size``, 40 dies of tgff_1 at tt and ss
     - 7.9 min
     - 11.9 min
   * - benches
     - the sigma check of both latch devices, ``benches/clk_capacitance.py``,
       ``benches/flop_energy.py`` and ``benches/flop_comparison.py``
     - 2.4 min
     - 3.5 min
   * - pending
     - prints ``signoff/pending``
     - 0.0 min
     - 0.0 min
   * - Whole run
     - ``.ci/run``, which calls ``make check``
     - 29.7 min
     - 33.3 min

Two more runs of the density work passed in 38.6 and 37.2 minutes. The
size and benches stages, which did not change, ran 4.0 and 1.1 minutes
faster here than in the density work's first run, so the shared host's load
sets much of the spread between runs.

The obm_lv and obm_hv stages now also run ``benches/flop_liberty_check.py``,
which took 12 to 18 s at each corner in the sign-off runs of this work.

The routing, DRC and LVS of both blocks stay near a minute together, against
the plan's 10.

The size stage took 7.9 minutes here and 11.9 minutes in the first run of
the density work, against the plan's 10. Each of its two sessions, one a
corner, runs on its own core, and a round of its search takes longer when
the dies' D edges lie apart, since each is a breakpoint of the transient.

The characterisation stages char_lv and char_hv took 6.4 minutes together,
against the 5 minutes that the plan gives them, 5.6 minutes in the density
work's first run and 4.5 to 6.0 minutes in the runs of issues 15 and 16. The row ``plan:ci:char_five_minutes`` of ``signoff/pending``
stays open.

The CI budget is 60 minutes on two cores.


Source cells in sign-off
------------------------

``signoff run signoff/obm_lv.toml`` ends in SIGNOFF OPEN. The drc, abutment,
lvs, pex, lef, original, rebuilt and faults checks pass for inv_1, tie, tap,
tgff_1 and pufbit_1, and abutment includes the PDK's hd cells on the unithd
row. The logic check passes for every cell but pufbit_1, whose Q after
release is set by mismatch. Since issue 14 its reset-release bench stands in
for its logic and arcs in both libraries (see Identity bit sign-off). The faults check catches the cut reset net of pufbit_1
(``tests/faults/cut_puf_reset.patch``) in lvs. The other open items are
liberty, arcs and routed, which wait for characterisation and the block.

The figures below come from ``signoff run signoff/obm_lv.toml -v``. Area and
wiring capacitance are properties of the layout and do not depend on the
corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width
     - Area
     - Wiring capacitance
   * - ``obm_lv__inv_1``
     - 1.38 um
     - 3.7536 um2
     - 1.56 fF
   * - ``obm_lv__tie``
     - 1.38 um
     - 3.7536 um2
     - 1.58 fF
   * - ``obm_lv__tap``
     - 0.46 um
     - 1.2512 um2
     - 0.32 fF
   * - ``obm_lv__tgff_1``
     - 11.96 um
     - 32.5312 um2
     - 14.09 fF
   * - ``obm_lv__pufbit_1``
     - 7.82 um
     - 21.2704 um2
     - 9.22 fF


First target cells
------------------

``signoff run signoff/obm_hv.toml`` ends in SIGNOFF OPEN. The drc, abutment,
lvs, pex, lef, original, logic, rebuilt and faults checks pass for inv_1, tie
and tap of ``obm_hv``. Abutment covers every pair and flip of the three cells
on the obm_hv site. The faults check catches the dropped li.3 spacing arc
(``tests/faults/drop_spacing_arc.patch``) in drc. In that run the rebuilt
inv_1 is 1.44 um wide and its li1 shapes come closer than 0.17 um, which
both the KLayout deck and Magic report as li.3, and the narrower cell also
leaves n-well and HVI gaps in the rows that ``signoff`` places by the
committed LEF.

Since the retargeter density work, inv_1 is 1.44 um wide with or without
li.3, and the planted fault leaves out the diff/tap.15a arcs instead. One of
them lies on the critical path of tgff_1, and the faults check catches the
fault in drc. The section on retargeter density below gives the cells as they
are now.

The widths come from ``make retarget-hv`` (``obmove retarget --rules
rules/lv272_to_hv407.toml``), which prints the solved width of the compacted
and the uncompacted graph before rounding to whole 0.48 um sites. Area and
wiring capacitance come from ``signoff run signoff/obm_hv.toml``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Source width
     - Uncompacted, solved and rounded
     - Compacted, solved and rounded
     - Sites
     - Area
     - Wiring capacitance
   * - ``obm_hv__inv_1``
     - 1.38 um
     - 1.85 um, 1.92 um
     - 1.85 um, 1.92 um
     - 4
     - 7.8144 um2
     - 2.37 fF
   * - ``obm_hv__tie``
     - 1.38 um
     - 2.09 um, 2.40 um
     - 2.08 um, 2.40 um
     - 5
     - 9.768 um2
     - 2.52 fF
   * - ``obm_hv__tap``
     - 0.46 um
     - 0.83 um, 0.96 um
     - 0.83 um, 0.96 um
     - 2
     - 3.9072 um2
     - 0.49 fF

Compaction gains almost nothing on these three cells. The target rules are
larger than the source rules everywhere (L grows from 0.15 to 0.50 um and the
diffusion must reach 0.25 um beyond each gate), so the edges that set each
width already lie right of their source positions, and the source-position
bounds of the uncompacted graph add at most 0.01 um. In the tie, the PMOS gate's poly pad lies beside the NMOS gate's
poly in y and must keep 0.21 um from it (poly.2), which puts the PMOS right
of the NMOS and makes the cell 5 sites wide.


Central cells of the target library
-----------------------------------

``signoff run signoff/obm_hv.toml`` ends in SIGNOFF OPEN. The drc, abutment,
lvs, pex, lef, original, rebuilt and faults checks pass for all five central
cells of ``obm_hv``, and abutment covers every pair and flip of them on the
obm_hv site. liberty passes for every cell, and arcs for inv_1, tie, tap and
tgff_1 at tt_025C_5v00 and ss_100C_4v50. The faults check catches the dropped
li.3 spacing arc in drc and the cut reset net of pufbit_1, built from the cut
source, in lvs. Since issue 14 the reset-release bench of pufbit_1 stands in
for its logic and arcs, and the cut reset net is caught by three of its rows
as well. routed waits for the block.

The widths come from ``make retarget-hv``, which prints the solved widths and
the time each cell took, without the Magic DRC count that follows. Area comes
from ``signoff run signoff/obm_hv.toml``. The table gives the cells before
the retargeter density work, whose section below gives them as they are now.

.. list-table::
   :header-rows: 1

   * - Cell
     - Source width
     - Uncompacted, sites
     - Compacted, sites
     - Area
     - Retarget time
   * - ``obm_hv__inv_1``
     - 1.38 um
     - 4
     - 4
     - 7.8144 um2
     - under 0.1 s
   * - ``obm_hv__tie``
     - 1.38 um
     - 5
     - 5
     - 9.768 um2
     - under 0.1 s
   * - ``obm_hv__tap``
     - 0.46 um
     - 2
     - 2
     - 3.9072 um2
     - under 0.1 s
   * - ``obm_hv__tgff_1``
     - 11.96 um
     - 34
     - 34
     - 66.4224 um2
     - 0.4 s
   * - ``obm_hv__pufbit_1``
     - 7.82 um
     - 20
     - 19
     - 37.1184 um2
     - 0.1 s

pufbit_1 is compacted as one half and its mirror. Its uncompacted width is
9.30 um before rounding and its compacted width 9.09 um.

The published size of sky130_fd_sc_hvl's dfxtp_1 is 12.00 um by 4.07 um,
48.84 um2. hv tgff_1 is 60.5616 um2 since the retargeter density work, 1.24
times as large. It was 66.4224 um2, 1.36 times as large, before. The hvl library is
not installed here, so only its size is compared, not its timing.

The figures of hv tgff_1 below come from ``benches/flop_comparison.py
--config signoff/obm_hv.toml --cells obm_hv__tgff_1 --pdk-corner none``, run
by ``make benches``, with the same slews, load and definitions as the
comparison of the source flop below. They are of the 31-site layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - obm_hv__tgff_1, tt_025C_5v00
     - obm_hv__tgff_1, ss_100C_4v50
   * - Area
     - um2
     - 60.56
     - 60.56
   * - Clock-to-Q rise
     - ps
     - 465.8
     - 644.2
   * - Clock-to-Q fall
     - ps
     - 505.4
     - 697.3
   * - Setup
     - ps
     - 158.7
     - 243.9
   * - Hold
     - ps
     - -8.2
     - -22.2
   * - CLK capacitance
     - fF
     - 2.85
     - 2.81
   * - D capacitance
     - fF
     - 2.15
     - 2.12
   * - Energy per cycle, D held
     - fJ
     - 491.5
     - 395.3
   * - Energy per cycle, D toggling
     - fJ
     - 896.5
     - 725.4
   * - Leakage, mean of 8 states
     - nW
     - 0.4195
     - 1.2674

``benches/clk_capacitance.py --config signoff/obm_hv.toml --lib-dir lib/hv
--cell obm_hv__tgff_1``, run by ``make benches``, checks the CLK capacitance of
hv tgff_1 in the same way as that of the source flop.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - AC
     - Ratio
     - Hand calculation
   * - tt_025C_5v00
     - 2.848 fF
     - 2.858 fF
     - 0.997
     - 2.804 fF
   * - ss_100C_4v50
     - 2.806 fF
     - 2.813 fF
     - 0.998
     -

These are of the 31-site layout. On the 34-site layout the same bench gave
2.767 fF in Liberty, 2.775 fF by AC and 2.761 fF by hand at tt. The hand
calculation's gate part depends only on the widths and is 2.046 fF on both
layouts, so its extracted CLK wiring grew from 0.715 fF, the old total less
the gate part, to 0.759 fF.

``sizing/tgff_1.toml``, written by ``benches/tgff_limits.py`` in ``make
lib-hv``, holds the two limits of the sizing loop: the channel area of the
copied-width hv tgff_1, 5.885 um2 over its 24 devices, and its CLK
capacitance at tt_025C_5v00, 2.853 fF on the 31-site layout.


Retargeter density
------------------

Pieces that shrink to their arcs, pins placed in turn and poly contacts moved
onto their gates made the hv cells below denser. The sites before come from
the central cells above. The sites after and the time come from ``make
retarget-hv``, the area from ``signoff run signoff/obm_hv.toml``. The kit's
area is the published size of sky130_fd_sc_hvl's cell of the same function,
where the task that set this work states it. The hvl library is not installed
here.

.. list-table::
   :header-rows: 1

   * - Cell
     - Source width
     - Sites before
     - Sites after
     - Area after
     - hvl area
     - Retarget time
   * - ``obm_hv__inv_1``
     - 1.38 um
     - 4
     - 3
     - 5.8608 um2
     - 5.86 um2 (inv_1)
     - under 0.1 s
   * - ``obm_hv__tie``
     - 1.38 um
     - 5
     - 5
     - 9.768 um2
     - not stated
     - under 0.1 s
   * - ``obm_hv__tap``
     - 0.46 um
     - 2
     - 2
     - 3.9072 um2
     - not stated
     - under 0.1 s
   * - ``obm_hv__fill_1``
     - 0.46 um
     - 1
     - 1
     - 1.9536 um2
     - not stated
     - under 0.1 s
   * - ``obm_hv__fill_2``
     - 0.92 um
     - 2
     - 2
     - 3.9072 um2
     - not stated
     - under 0.1 s
   * - ``obm_hv__tgff_1``
     - 11.96 um
     - 34
     - 31
     - 60.5616 um2
     - 48.84 um2 (dfxtp_1)
     - 1.2 s
   * - ``obm_hv__pufbit_1``
     - 7.82 um
     - 19
     - 19
     - 37.1184 um2
     - no such cell
     - 0.1 s

inv_1 reaches the size of hvl's inv_1 once its poly contact sits on the
gate's poly between the bands. Its width then comes from the n-diffusion
chain of keep-out, contact, clearance to the gate's poly, gate and the same
back out, 1.39 um rounded to 3 sites. tgff_1 reaches 31 sites by pieces that
shrink and pins placed in turn. Its critical path, in
``build/retarget/obm_hv__tgff_1.path.txt``, crosses 15 gates, two
diff/tap.15a breaks between its n-diffusion regions and the columns of CLK
and Q. The 25 sites of hvl's dfxtp_1 need fewer diffusion breaks in the
source drawing, which is the row ``plan:area:tgff_1_hvl`` of
``signoff/pending``.

pufbit_1 keeps its source pieces, since the rule table names it in
``source_pieces``. With shrunk pieces it came out 18 sites wide, but its
offset grew from 0.60 to 0.94 pair sigmas at tt and its bias and same-bit
rows failed in ``signoff run signoff/obm_hv.toml``. It is written byte for
byte as before. The tie and tap gain nothing. Their width comes from poly.2
between the tie's two gates and from the n-tap keep-out of the tap.

``make lib-hv`` characterised the denser cells. These are the figures of
``lib/hv`` that moved, at the Liberty tables' first slew and load.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - tgff_1 CLK capacitance
     - tt_025C_5v00
     - 2.765 fF
     - 2.853 fF
   * - tgff_1 CLK capacitance
     - ss_100C_4v50
     - 2.724 fF
     - 2.811 fF
   * - tgff_1 clock-to-Q rise
     - tt_025C_5v00
     - 436.9 ps
     - 429.9 ps
   * - tgff_1 clock-to-Q fall
     - tt_025C_5v00
     - 477.6 ps
     - 468.9 ps
   * - tgff_1 clock-to-Q rise
     - ss_100C_4v50
     - 607.4 ps
     - 596.4 ps
   * - tgff_1 clock-to-Q fall
     - ss_100C_4v50
     - 662.2 ps
     - 649.2 ps
   * - inv_1 A capacitance
     - tt_025C_5v00
     - 3.791 fF
     - 3.679 fF

The clock-to-Q fell by 1.6 to 2.0 % as the latch nodes lost junction area.
The CLK capacitance rose by 3.2 %. The hand calculation of
``benches/clk_capacitance.py`` below puts 0.044 fF of the rise in the
extracted wiring of CLK. The rest is not broken down. ``make lib-hv`` rewrote ``sizing/tgff_1.toml`` from the
copied-width cell on the new layout. Its channel area stays 5.885 um2, as the
widths did not change, and its CLK capacitance went from 2.765 fF to
2.853 fF. The second part of the sizing loop tunes against the new figures.


Identity bit balance
--------------------

Causes of the offset
~~~~~~~~~~~~~~~~~~~~

``benches/pufbit_causes.py`` runs the balance bisection of the balance bench
on the extracted cell, and again on copies in which one group of mirrored
wiring capacitors is set to the mean of each a and b pair. A group's share is
the offset that it removes, in mV of mn_latch_a's delvto. The runs used
signoff's tt header (tt models, 25 C, mismatch off) and the RST ramp and Q
load of each library's balance bench. The command for the hv cell was
``build/venv/bin/python benches/pufbit_causes.py --cell obm_hv__pufbit_1
--netlist build/extracted/obm_hv__pufbit_1.spice --header HEADER --vdd 5.0
--ramp-ns 0.3 --load-ff 2.1 --window-ns 20 --work WORK``, and for the lv cell
the same with 1.8 V, 0.1 ns, 1.5 fF and 10 ns.

The columns are the cells as issue 14 found them (before), the hv cell after
the re-stretch kept the mirrored tracks at equal distances (even tracks), and
both cells after the rstb neighbour of a's riser was drawn as well (now).

.. list-table::
   :header-rows: 1

   * - Asymmetry
     - hv before
     - hv even tracks
     - hv now
     - lv before
     - lv now
   * - a and b to rstb
     - +228.1 mV
     - +85.0 mV
     - +47.1 mV
     - +20.3 mV
     - +9.0 mV
   * - a and b to RST
     - +0.0 mV
     - -0.4 mV
     - -0.4 mV
     - +0.9 mV
     - +0.5 mV
   * - a and b to the supplies and wells
     - -17.5 mV
     - -40.6 mV
     - -39.1 mV
     - -3.1 mV
     - -2.4 mV
   * - Q against dummy wiring
     - +3.4 mV
     - +1.8 mV
     - +1.8 mV
     - -0.5 mV
     - -0.5 mV
   * - Tail nodes
     - -2.6 mV
     - -2.6 mV
     - -2.7 mV
     - -1.2 mV
     - -1.2 mV
   * - Q load against none on dummy
     - +8.5 mV
     - +8.8 mV
     - +8.7 mV
     - +0.4 mV
     - +0.4 mV
   * - Left with every group at its mean and no load
     - +0.0 mV
     - +0.0 mV
     - +0.0 mV
     - +0.0 mV
     - +0.0 mV
   * - Sum of the rows
     - +220.0 mV
     - +52.0 mV
     - +15.4 mV
     - +16.8 mV
     - +5.9 mV
   * - Whole cell
     - +218.9 mV
     - +51.2 mV
     - +15.1 mV
     - +16.8 mV
     - +6.0 mV

A positive offset means that a falls and Q reads 1 on the nominal die. The
rows add up to the whole within 1.1 mV, so the groups barely interact. With
every group at its mean and no load, the offset is below the 0.1 mV
resolution, so the devices and their extracted junctions are symmetric and
the wiring alone sets the offset.

- **rstb coupling.** rstb rises by the full supply when RST falls. In the hv
  cell before, b's track lay 0.145 um from rstb's track and a's 0.255 um, and
  b's track was 0.435 um wide where a's was 0.23 um, because the y map
  stretches the n band, the gap above it and the p band by different
  factors. b coupled 0.939 fF to rstb and a 0.716 fF. The rest of the
  difference, and the larger part of obm_lv's, came from the wire that joins
  each node's far contact row to its track. b's riser from its p-side contact
  down to its track runs 0.34 um from the pad and gate of mp_pre_b, which
  are rstb, while a's riser from its n-side contact up to its track had no
  rstb shape beside it. Now a and b couple 0.776 and 0.821 fF (hv) and 0.791
  and 0.816 fF (lv) to rstb.
- **Supplies and wells.** a's track lies over the p-side contacts and b's
  over the n-side, so a couples more to VPWR and VPB and b more to VGND.
  These nets do not move, but they set each node's share of the rstb step.
- **RST.** RST falls as rstb rises, and its share stays within 1 mV.
- **rstb timing.** ``signoff extract`` writes capacitors only, so rstb
  reaches both footers at the same instant in these netlists, and this
  candidate has no share here.
- **Q load.** A load on Q slows Q's rise while a and b fall together at the
  start of the decision, so less charge returns to a through the output
  inverter's gate-drain capacitance than to b from the unloaded dummy. The
  balance bench carries the D pin capacitance of the library's tgff_1 on Q,
  the capture register's input in idcap.

Balance by drawing
~~~~~~~~~~~~~~~~~~

Two changes balance the cell.

1. The retargeter's re-stretch keeps the mirrored tracks of a symmetric cell
   at equal distances. Each met1 track keeps its source height, the lowest
   and highest keep their mapped centres, and the tracks between are spaced
   as in the source. Contacts on a track move with it, and the li1 that holds
   them grows to keep its source enclosure. ``tests/test_retarget.py``
   checks the equal gaps, the track heights, the contacts and li1 on moved
   tracks, and that tgff_1's tracks still follow the y map.
2. ``cells/lv/draw_pufbit_1.py`` draws an li1 stub of rstb 0.34 um beside a's
   n-side riser, over the height of the gate pads, so that a's riser has the
   rstb neighbour that b's riser has in the pad of mp_pre_b. The mirror draws
   the same stub in the right half. The stub has the size of a gate pad's li1
   and joins rstb's track through one contact.

Both cells keep their widths (17 sites in obm_lv, 19 in obm_hv). Magic's full
DRC count of the lone cells stays 12 (lv) and 13 (hv), and ``signoff run
signoff/obm_lv.toml --only drc,lvs`` passes.

A trial that centred the three hv tracks between the n and p device rows,
0.09 um from each, took the supplies' share from -39.1 mV to +3.9 mV but left
rstb's at +42.8 mV, so the whole rose to +53.9 mV. It was not kept, since
rstb's share has to fall first.

obm_lv now meets the bound of 0.1 pair sigmas at both corners. obm_hv misses
it by six times, and the miss stands in ``signoff/pending``. Its rest comes
from three terms of different sign: rstb coupling (+47.1 mV), the supplies
(-39.1 mV) and the Q load (+8.7 mV). Each needs its own remedy.

- A wiring in which a and b swap tracks at the centre line, so that each
  spends half its length on each track, would make the two nodes mirror
  images but for the crossing. The crossing cannot be a mirror image of
  itself, since two wires that swap tracks in one plane of layers meet on
  the axis, so it needs a further layer near the centre. rstb's track crosses
  the centre line between the two tracks, so rstb would first have to be
  split into one net for each half, which is a circuit change.
- In a trial on the hv netlist with every wiring group at its mean and the
  output devices' junction areas left out, doubling the output NMOS width took the Q load's share at 2.1 fF from 9.9 mV to
  1.7 mV, and a second output stage on both sides took it to -0.1 mV. obm_lv's
  n band holds at most 0.65 um, and a second stage changes Q's level during
  reset, so either is a circuit change.


Identity bit sign-off
~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/obm_lv.toml pufbit_balance``, ``pufbit_release`` and
the same for ``signoff/obm_hv.toml`` gave these figures on the extracted
cells. The sample rows ran 40 mismatch samples at tt with signoff's seeds.

.. list-table::
   :header-rows: 1

   * - Row
     - obm_lv
     - obm_hv
     - Bound
   * - ``pufbit_balance`` at tt
     - +5.95 mV, 0.076 pair sigmas
     - +15.11 mV, 0.60 pair sigmas, missed
     - 0.1 pair sigmas
   * - ``pufbit_balance`` at ss
     - +6.26 mV, 0.080 pair sigmas
     - +15.84 mV, 0.63 pair sigmas, missed
     - 0.1 pair sigmas
   * - Pair sigma by the PDK's formula
     - 78.41 mV
     - 25.31 mV
     -
   * - ``pufbit_held``, tt and ss
     - 1.000
     - 1.000
     - at least 0.9 VDD
   * - ``pufbit_equalised``, worst corner
     - 0.0065 mV at ss
     - 0.0167 mV at ss
     - at most 1 mV
   * - ``pufbit_decide``, worst corner
     - 1.17 ns at ss
     - 1.20 ns at ss
     - at most 2 ns (lv), 5 ns (hv)
   * - ``pufbit_decided``, nominal and 40 samples
     - 1 in every run
     - 1 in every run
     - 1
   * - ``pufbit_same_bit``, nominal and 40 samples
     - 1 in every run
     - 1 in every run
     - 1
   * - ``pufbit_decide_samples``, slowest of 40
     - 0.63 ns
     - 1.07 ns
     - as nominal
   * - ``pufbit_bias``, share of 40 dies reading 1
     - 0.50
     - 0.55
     - 0.30 to 0.70

The 1 mV bound on the node difference before release is well under the 0.1
pair sigma bounds of 7.8 mV and 2.5 mV, so an equalised cell adds no offset
that the balance row could notice. The decide bounds leave at least 1.7 times
the slowest decision at ss. Both benches take the D pin capacitance of the
library's tgff_1 on Q, 1.5 fF and 2.1 fF.

``make benches`` runs the sigma check of both devices with seed 1. In trial
runs with seeds 1, 2 and 3, the drawn dies gave 0.97, 1.02 and 0.91 times the
formula's sigma for the hv device and 0.89, 1.00 and 0.88 for the lv device.


Characterisation of the source cells
------------------------------------

``make char-lv`` (``obmove char`` on ``signoff/obm_lv.toml``) writes
``lib/lv/obm_lv__tt_025C_1v80.lib`` and ``lib/lv/obm_lv__ss_100C_1v60.lib``.
``signoff run signoff/obm_lv.toml`` then passes liberty for every cell and
arcs for inv_1, tie, tap and tgff_1 at both corners, and rebuilt compares
both files with a fresh characterisation. pufbit_1 has its pins and RST
capacitance but no arc, and its reset-release bench stands in for its arcs.

The arcs check re-simulated, among others, these tgff_1 figures at
tt_025C_1v80. Each passed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Liberty
     - signoff's ngspice
   * - Clock-to-Q rise at CLK slew 122.5 ps, load 1.335 fF
     - 372.2 ps
     - 372.1 ps
   * - Q rise slew at the same point
     - 38.48 ps
     - 38.26 ps
   * - Setup of D rise at CLK slew 10 ps, D slew 500 ps
     - 200.2 ps
     - works at 210.7 ps, disturbed at 140.2 ps
   * - Hold of D fall at CLK slew 10 ps, D slew 500 ps
     - -218 ps
     - works at -207.1 ps, disturbed at -283.5 ps
   * - Least CLK pulse high at CLK slew 10 ps
     - 192.4 ps
     - works at 202.8 ps, disturbed at 134.7 ps
   * - CLK capacitance
     - 1.904 fF
     - 1.905 to 1.906 fF


tgff_1 Liberty against a second simulation
------------------------------------------

The rows tgff_leakage and tgff_hold_slow_data of ``signoff run
signoff/obm_lv.toml`` and ``signoff run signoff/obm_hv.toml`` run
``benches/flop_liberty_check.py`` on the extracted tgff_1 at each corner. The
first compares the eight leakage states of the Liberty with a DC operating
point of the cell held in each state. The second searches the hold of D
rising at D slew 1.5 ns and CLK slew 0.01 ns, with D settled low for several
ns before its edge, and compares it with that point of the hold_rising table.
Both rows passed at every corner.

.. list-table::
   :header-rows: 1

   * - Library, corner
     - Largest leakage error
     - Hold searched
     - Hold in the table
   * - obm_lv, tt_025C_1v80
     - 0.002 %
     - -178.5 ps
     - -177.7 ps
   * - obm_lv, ss_100C_1v60
     - 0.001 %
     - -404.1 ps
     - -402.6 ps
   * - obm_hv, tt_025C_5v00
     - 0.002 %
     - 74.6 ps
     - 75.3 ps
   * - obm_hv, ss_100C_4v50
     - 0.000 %
     - -18.7 ps
     - -18.2 ps


Characteriser speed
-------------------

``obmove char`` prints the ngspice CPU time of each part of a cell. The
figures below are for tgff_1 at the typical corner of each library, from
``/usr/bin/time -v taskset -c 7 build/venv/bin/python -m obmove.cli char
--config ONE_CORNER.toml --cells cells/LIB/cells.toml --lefs lef/LIB --out OUT
--runs RUNS --library obm_LIB -j 1 obm_LIB__tgff_1``, where
``ONE_CORNER.toml`` holds only the first ``[[corner]]`` of
``signoff/obm_LIB.toml``. Each ran on a core of its own, beside three other
such runs and no other simulation on the machine. ``/usr/bin/time`` counts
the ngspice process with the Python one.

.. list-table:: tgff_1 at one corner, seconds of CPU
   :header-rows: 1

   * - Part
     - obm_lv, tt_025C_1v80
     - obm_hv, tt_025C_5v00
   * - Loading the models
     - 9.5
     - 10.0
   * - Leakage and capacitance
     - 2.0
     - 1.7
   * - Clock-to-Q, its energies and the CLK and D energies
     - 26.5
     - 25.9
   * - Setup and hold, 36 searches
     - 47.3
     - 55.0
   * - Pulse width, 6 searches
     - 15.2
     - 17.7
   * - ngspice in all, as the run prints it
     - 100.4
     - 110.2
   * - User and system time of the command
     - 103.1
     - 112.8

The host is shared, and the same command ran up to twice as long at other
times of the day, with the model loading at 11 to 19 s in place of 8 to 10 s. Take
the loading time of a run as the measure of how busy its host was.

Before this issue, the same command on tgff_1 and inv_1 together took
1053 s of CPU for obm_lv and 1012 s for obm_hv, while two other
characterisations ran on the machine, and inv_1 takes under 40 s of that.

Ten picoseconds is the longest step of a setup, hold or pulse-width
transient. A 20 ps step moved the setup of D rise at the fastest slews from
91 ps to 122 ps. At the four corners and the four inner points of each
constraint table of obm_lv's tgff_1 at tt_025C_1v80, the 10 ps step gave
results within 2.5 ps of a 2.5 ps step, and the pulse widths within 0.5 ps,
where a 20 ps step moved the inner points of the hold tables by up to 7 ps.
A 1 ps step stopped with timestep too small in ngspice. The studies ran the
searches of ``obmove/char/flop.py`` with ``SEARCH_STEP_NS`` set for the run.


Characteriser against the old one
---------------------------------

Before the new Liberty was committed, ``signoff run signoff/obm_lv.toml --only
rebuilt`` and the same for obm_hv compared a build of the new characteriser
with the Liberty of the old one, and found tables that moved by more than 1 %
or 0.5 ps in every file. ``benches/liberty_difference.py OLD NEW --cell
obm_LIB__tgff_1`` gives the largest change of each of tgff_1's tables. Besides
the Q energy, which now leaves out the CLK pin's energy on purpose, these are
the ones that moved by more than 1 % or 0.5 ps.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Tables
     - What moved, and why
   * - Q rise delay at 181 fF
     - In obm_hv by 78.7 ps of 1786 ps at tt and by 439 ps of 2018 ps at ss,
       and in obm_lv at ss by 36.7 ps, all at the fastest CLK slews. Q of
       obm_hv's tgff_1 starts high, and the old sequence gave the first
       capture and the next two edges 1 ns each plus their ramps, so at
       181 fF Q had not reached ground when the measured rising edge began.
       ``benches/clock_to_q_check.py``, which captures 0 at 1 ns and raises
       CLK at 18 ns, gives 1863.1 ps at tt and 2456.7 ps at ss, against
       1864.6 ps and 2457.7 ps in the new Liberty.
   * - Q slews
     - By up to 2.4 ps of 33 ps at the smallest load and slow CLK slews. The
       old characteriser took its step from the input ramp, up to 10 ps, and
       a 1 ps step gives Q slews about 2 ps smaller there. The new one takes
       its step from the output slew.
   * - Setup and hold
     - By up to 3.5 ps, from the later test edge and the guided search.
       Entries near zero move by more than 1 % for less than 1 ps.
   * - CLK and D energies
     - By up to 6.6 % in obm_hv at ss and 3.3 % elsewhere, from the
       longer settle after each edge and the leakage that each window now
       takes from the state's own leakage.
   * - obm_hv tt table index
     - A midpoint slew that the old run kept is not kept now, so the index of
       one table changed.

The clock-to-Q fall delays agree within 0.8 %, the pulse widths within 2 ps
and the pin capacitances within 0.2 %. inv_1's slews in obm_lv at tt moved
by up to 1.7 % or 0.8 ps, for the step.


Characteriser against the PDK's Liberty
---------------------------------------

``make signoff-reference`` characterises the PDK's inv_1, buf_2 and dfxtp_1
at tt_025C_1v80 on the netlists that ``signoff extract
signoff/char_reference.toml`` writes from the PDK's layout, runs ``signoff run
signoff/char_reference.toml`` and prints the median error of each table with
``benches/reference_errors.py``. The reference check passed with a median
error of 7.24 % over the 588 delay and slew entries, against the
limit of 10 %. Arcs, liberty and logic passed too.

.. list-table:: Median error of each table of ``make signoff-reference``, written by ``benches/reference_errors.py``
   :header-rows: 1

   * - Cell
     - Arc
     - Table
     - Entries
     - Median error
     - Median signed error
   * - buf_2
     - A-X
     - cell_fall
     - 49
     - 9.3 %
     - +9.3 %
   * - buf_2
     - A-X
     - cell_rise
     - 49
     - 3.6 %
     - +0.3 %
   * - buf_2
     - A-X
     - fall_transition
     - 49
     - 5.9 %
     - +5.9 %
   * - buf_2
     - A-X
     - rise_transition
     - 49
     - 10.6 %
     - +10.6 %
   * - dfxtp_1
     - CLK-CLK
     - fall_constraint
     - 3
     - 39.5 %
     - -39.5 %
   * - dfxtp_1
     - CLK-CLK
     - rise_constraint
     - 3
     - 62.3 %
     - -62.3 %
   * - dfxtp_1
     - CLK-D
     - fall_constraint
     - 18
     - 9.9 %
     - +6.9 %
   * - dfxtp_1
     - CLK-D
     - rise_constraint
     - 18
     - 14.4 %
     - +7.5 %
   * - dfxtp_1
     - CLK-Q
     - cell_fall
     - 42
     - 5.0 %
     - +5.0 %
   * - dfxtp_1
     - CLK-Q
     - cell_rise
     - 42
     - 2.5 %
     - +1.4 %
   * - dfxtp_1
     - CLK-Q
     - fall_transition
     - 42
     - 3.5 %
     - +0.4 %
   * - dfxtp_1
     - CLK-Q
     - rise_transition
     - 42
     - 14.5 %
     - +14.5 %
   * - inv_1
     - A-Y
     - cell_fall
     - 56
     - 4.1 %
     - -4.1 %
   * - inv_1
     - A-Y
     - cell_rise
     - 56
     - 25.5 %
     - +25.5 %
   * - inv_1
     - A-Y
     - fall_transition
     - 56
     - 3.1 %
     - -0.7 %
   * - inv_1
     - A-Y
     - rise_transition
     - 56
     - 26.7 %
     - +26.7 %

inv_1's rise tables run 20 % to 30 % slower than the PDK's, and its fall
tables within 4 %. ``benches/reference_inv_1.py`` simulates inv_1 at four
grid points in its own ngspice deck on three netlists, each with the combined
models that obmove char uses and with the discrete models of
``libs.tech/ngspice``. On the extracted netlist its figures agree with obmove
char's Liberty within 1.7 %, and signoff's arcs check agrees with both, so
the characteriser does not cause the gap. At a load of 0.0254 pF, removing
every extracted capacitor lowers the rise error by about 2 points, and the
PDK's own netlist with no parasitics still runs 18 % to 26 % slow. The gap
therefore lies in the pull-up drive of ``sky130_fd_pr__pfet_01v8_hvt`` in the
models. The PDK's Liberty names neither the models nor the tool that made it.
The discrete models narrow the rise error to 8 % to 16 % but make the fall
9 % to 19 % fast, so neither model library reproduces the PDK's tables.
buf_2, whose output stage uses the same device twice, runs about 10 % slow in
rise, so the PDK's inv_1 rise table is the outlier.

The least pulse widths of dfxtp_1 differ by 39 % and 62 % in the median,
over three entries each. At the CLK slew of 10 ps the two agree within 13 %.
At 0.5 ns and 1.5 ns the PDK gives 833 ps and 2500 ps, the full ramp time of
those slews, where obmove char gives the least 50 % width that still
captures, as a triangle pulse where it is narrower than its ramps. signoff's
arcs check found the cell working at obmove char's widths.


Pin energies
------------

``benches/flop_energy.py`` simulates the six pin energies of a flop at one
grid point with its own deck and windows, and compares them with a Liberty
file. ``make benches`` runs it on tgff_1 of both libraries at
tt, slew 0.0531329 ns and load 0.00356533 pF.

.. list-table:: Pin energies of tgff_1 in fJ, from ``make benches``
   :header-rows: 1

   * - Figure
     - obm_lv bench
     - obm_lv Liberty
     - obm_hv bench
     - obm_hv Liberty
     - Verdicts
   * - CLK rise
     - 21.76
     - 21.64
     - 219.0
     - 219.3
     - PASS, PASS
   * - CLK fall
     - 27.33
     - 27.25
     - 286.9
     - 287.4
     - PASS, PASS
   * - D rise
     - 13.24
     - 13.08
     - 134.9
     - 134.2
     - PASS, PASS
   * - D fall
     - 17.53
     - 17.39
     - 205.7
     - 205.4
     - PASS, PASS
   * - Q rise
     - 20.45
     - 20.52
     - 227.5
     - 227.0
     - PASS, PASS
   * - Q fall
     - 22.73
     - 22.84
     - 261.5
     - 261.8
     - PASS, PASS

The same bench ran on the PDK's dfxtp_1 with ``--lib
build/lib/reference/char_reference__tt_025C_1v80.lib --load 0.0005 --pdk-lib
$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib``,
at slew 0.0531329 ns and load 0.0005 pF, a grid point of both Liberty files.

.. list-table:: Pin energies of the PDK's dfxtp_1 in fJ
   :header-rows: 1

   * - Figure
     - Bench
     - obmove char
     - PDK's Liberty
   * - CLK rise
     - 19.01
     - 18.91
     - 17.41
   * - CLK fall
     - 22.88
     - 22.84
     - 22.34
   * - D rise
     - 13.29
     - 13.24
     - -0.65
   * - D fall
     - 17.11
     - 17.04
     - 5.30
   * - Q rise
     - 18.25
     - 17.90
     - 17.75
   * - Q fall
     - 21.70
     - 21.58
     - 19.15
   * - D rise, CLK high
     - -0.48
     - not written
     - -0.65
   * - D fall, CLK high
     - 5.29
     - not written
     - 5.30

Before this issue, obmove char's Q energy of dfxtp_1 held the whole CLK edge,
and its rise plus fall was 105 % above the PDK's. It now leaves out the CLK
pin's rise energy, and the sum lies 7 % above the PDK's. The PDK's
CLK figures agree within 9 %. The PDK's D figures match the bench's D with
CLK high, 5.29 fJ against 5.30 fJ in fall, while obmove char takes D with CLK
low, where the master latch flips at once. ``doc/characterisation.rst``
gives the reason. The PDK also books half the load's CV2 on each Q edge,
which at 0.5 fF moves rise and fall by 0.8 fJ in opposite directions.


CLK capacitance cross-check
---------------------------

``benches/clk_capacitance.py``, run by ``make benches``, measures the CLK
capacitance of tgff_1 with an AC analysis at 1 MHz on 181 bias points of CLK
across the swing, integrates C(V) over the swing and divides by the supply.
It shares no code or method with ``obmove char``, which integrates the
current of a ramped source. The Liberty value must lie within 10 % of the AC
figure. A swapped D pin measures at most 0.77 of the CLK figure, so 10 %
catches it with margin. At tt the AC figure is also held within 35 % of a hand
calculation from the gate area of the first clock-buffer stage (Xmn8 and
Xmp8, with Cox and the overlap capacitance of the PDK's model bins) plus the
extracted wiring of the CLK net.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - AC
     - Ratio
     - Hand calculation
   * - tt_025C_1v80
     - 1.904 fF
     - 1.918 fF
     - 0.993
     - 2.022 fF
   * - ss_100C_1v60
     - 1.861 fF
     - 1.839 fF
     - 1.012
     -


tgff_1 beside the PDK's dfxtp_1
-------------------------------

``benches/flop_comparison.py``, run by ``make benches``, runs the
characteriser's flop benches on the netlists that ``signoff extract`` writes
for ``obm_lv__tgff_1`` and for the PDK's ``sky130_fd_sc_hd__dfxtp_1``. Delays
and energies are taken at CLK and D slews of 0.0531 ns and a Q load of
0.00343 pF, a grid point of the PDK's dfxtp_1 tables. Setup and hold are the
larger of the two D edges at the same slews. Energy per cycle is the internal
energy from the supply, less leakage and less the energy put on the load.
With D held, a cycle is one rising and one falling CLK edge that leave Q
unchanged. With D toggling, a cycle holds one D edge, one rising CLK edge that
moves Q and one falling CLK edge, averaged over Q rising and Q falling.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tgff_1, tt_025C_1v80
     - hd dfxtp_1, tt_025C_1v80
     - tgff_1, ss_100C_1v60
     - hd dfxtp_1, ss_100C_1v60
   * - Area
     - um2
     - 32.53
     - 20.02
     - 32.53
     - 20.02
   * - Clock-to-Q rise
     - ps
     - 364.8
     - 311.6
     - 619.8
     - 507.7
   * - Clock-to-Q fall
     - ps
     - 383.8
     - 318.8
     - 626.6
     - 528.4
   * - Setup
     - ps
     - 205.9
     - 116.1
     - 393.8
     - 213.8
   * - Hold
     - ps
     - -36.8
     - -34.6
     - -52.6
     - -52.2
   * - CLK capacitance
     - fF
     - 1.90
     - 2.03
     - 1.86
     - 1.99
   * - D capacitance
     - fF
     - 1.48
     - 1.83
     - 1.43
     - 1.78
   * - Energy per cycle, D held
     - fJ
     - 48.5
     - 41.3
     - 39.2
     - 33.0
   * - Energy per cycle, D toggling
     - fJ
     - 85.6
     - 76.8
     - 69.5
     - 61.2
   * - Leakage, mean of 8 states
     - nW
     - 0.0515
     - 0.0589
     - 0.0640
     - 0.0626


At tt_025C_1v80 the bench's dfxtp_1 clock-to-Q is 311.6 ps rising and
318.8 ps falling, against 307.0 ps and 297.2 ps in the PDK's own
``sky130_fd_sc_hd__tt_025C_1v80.lib`` at the same grid point, ratios of
1.015 and 1.073. The bench fails where the ratio is off by more than 20 %.

Flip-flop area against the PDK
------------------------------

The PDK's ``sky130_fd_sc_hd__dfxtp_1`` is 7.36 um by 2.72 um in its LEF,
which is 20.0192 um2. ``obm_lv__tgff_1`` is 32.5312 um2, 1.62 times as
large. The cause is the single band of poly pads of the lv272 row, finding
B4 of ``doc/design_review.rst``.


Sizing Monte Carlo of the hv tgff_1
-----------------------------------

``make size`` runs ``obmove size`` on the extracted copied-width
``obm_hv__tgff_1`` with 40 dies of seed 11 at tt_025C_5v00 and ss_100C_4v50.
``doc/sizing.rst`` gives the bench, the checks and the full tables of the
run on the 34-site layout. These are the main figures of that command on the
31-site layout of the retargeter density work, with the 34-site figures
beside them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Edge
     - Least D-to-Q, mean and sigma
     - Kept devices, by share of the variance
     - R-squared
     - 34-site layout
   * - tt
     - rise
     - 700.79 ps, 3.11 ps
     - mn1, mn5
     - 0.433
     - 716.53 ps, 3.38 ps, mn1, 0.355
   * - tt
     - fall
     - 871.87 ps, 3.25 ps
     - mp1
     - 0.391
     - 892.00 ps, 3.90 ps, mp1 and mp5, 0.555
   * - ss
     - rise
     - 985.08 ps, 4.25 ps
     - mn1, mn5, mp4
     - 0.677
     - 1009.78 ps, 4.74 ps, mn1, mn5 and mp2, 0.657
   * - ss
     - fall
     - 1161.40 ps, 4.88 ps
     - mp1, mp5, mn2
     - 0.685
     - 1194.04 ps, 5.85 ps, mp1, mp5 and mn2, 0.756

The objective of Equation (10) of Process Variation Aware D-Flip-Flop Design
using Regression Analysis is 1132.06 ps at tt and 1542.32 ps at ss by the
sample, against 1159.61 ps and 1586.37 ps on the 34-site layout. The input
clocked inverter (mn1, mp1) sets the worst-case delay most at both corners,
with the slave-latch inverter (mn5, mp5) next, and no clock-buffer device is
kept.
The nominal die's least D-to-Q lies 6.5 to 7.9 % above the sum of Liberty's
setup and clock-to-Q, below the ceiling that Liberty's setup rule allows.
The 300-die run of ``make size-full`` was not repeated on the 31-site
layout. On the 34-site layout it kept the second clock-buffer stage's mp9 for
the rising edge, with 1.5 % of the variance.


Routed block idcap
------------------

``make block-lv`` and ``make block-hv`` placed and routed ``idcap`` in each
library (``doc/block.rst``), and ``signoff run signoff/obm_lv.toml`` and
``signoff run signoff/obm_hv.toml`` passed the routed check of each, with no
DRC error in KLayout's deck or in Magic's rules and 646 devices matched by
LVS. Each flow ran on one thread and took about 5 s from the platform to the
timing report.

.. list-table::
   :header-rows: 1

   * - Figure
     - obm_lv
     - obm_hv
   * - Die
     - 54.69 um square
     - 70.935 um square
   * - Rows
     - 16
     - 15
   * - Logic instances
     - 35
     - 35
   * - Taps
     - 27
     - 34
   * - End cells, fill_2
     - none
     - 30
   * - Fill cells, fill_2 and fill_1
     - 430 and 32
     - 495 and 21
   * - Signal wire
     - 863 um, 195 vias
     - 1325 um, 197 vias
   * - Router violations
     - 0
     - 0

The logic cells cover 872 um2 in obm_lv and 1584 um2 in obm_hv, 1.82 times
as much, and the die of obm_hv is 1.68 times as large.


Block timing
~~~~~~~~~~~~

``python -m obmove.block.timing``, which ``make block-lv`` and
``make block-hv`` run, timed each routed block in OpenROAD's OpenSTA with its
own Liberty, ``block/idcap.sdc`` (50 MHz) and the parasitics that OpenRCX
extracted with sky130hd's RC rules. The SPEF is one extraction for all
corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst setup slack
     - Worst hold slack
     - Max slew slack
     - Max capacitance slack
     - Unconstrained endpoints
   * - tt_025C_1v80
     - 15.247 ns
     - 4.310 ns
     - 0.998 ns
     - 0.105 pF
     - the 16 capture D pins
   * - ss_100C_1v60
     - 14.901 ns
     - 4.628 ns
     - 0.998 ns
     - 0.107 pF
     - the 16 capture D pins
   * - tt_025C_5v00
     - 15.146 ns
     - 4.380 ns
     - 0.832 ns
     - 0.070 pF
     - the 16 capture D pins
   * - ss_100C_4v50
     - 14.910 ns
     - 4.590 ns
     - 0.996 ns
     - 0.071 pF
     - the 16 capture D pins

Every timed path runs from a capture flop's CLK to its Q port. As a hand
check of the worst setup path at ss_100C_4v50, the slack is the period less
the uncertainty, the output delay and the arrival at Q[4]. The arrival is the
clock's 0.001 ns on its routed net, the 0.001 ns of the Q wire, and the
clock to Q that bilinear interpolation of ``cell_fall`` of tgff_1 in
``lib/hv/obm_hv__ss_100C_4v50.lib`` gives at the 0.501 ns CLK slew and the
14 fF load that OpenSTA reports, 0.886 ns. That is 20 - 0.2 - 4 - 0.888 =
14.912 ns, where OpenSTA reports 14.910 ns. The worst hold path rises, and
``cell_rise`` at 0.501 ns and 8 fF gives 0.788 ns, so its slack is
0.788 + 3.8 = 4.588 ns, where OpenSTA reports 4.590 ns. The smallest
capacitance slack is that of ``rst_drive``, the inv_1 that drives the 16 RST
pins.


Capture protocol
~~~~~~~~~~~~~~~~

The first capture edge of CLK must come at least N periods of 20 ns after RST
falls at the block's port (``doc/block.rst``). The same run gave these terms.

.. list-table::
   :header-rows: 1

   * - Corner
     - RST fall to the last bit
     - Whole RST edge at the bits
     - Decision bound
     - Largest setup
     - Sum
     - N
   * - tt_025C_1v80
     - 0.488 ns
     - 0.552 ns
     - 2 ns
     - 0.710 ns
     - 3.751 ns
     - 1
   * - ss_100C_1v60
     - 0.674 ns
     - 0.832 ns
     - 2 ns
     - 1.015 ns
     - 4.521 ns
     - 1
   * - tt_025C_5v00
     - 0.909 ns
     - 1.488 ns
     - 5 ns
     - 0.606 ns
     - 8.003 ns
     - 1
   * - ss_100C_4v50
     - 1.139 ns
     - 1.954 ns
     - 5 ns
     - 0.649 ns
     - 8.743 ns
     - 1

So the first capture edge may come one period after RST falls, in both
libraries at every corner.

The decision bound is the release bench's, measured with its own RST ramp
and Q load. ``signoff sim`` of ``pufbit_release`` was run once more with the
block's RST edge and Q load, that is the whole edge of the table at ss and
the D pin capacitance plus the largest wire capacitance of a ``bit_value``
net in the SPEF. It is a study and no row of the sign-off.

.. list-table::
   :header-rows: 1

   * - Library
     - RST ramp and Q load of the study
     - Decision at tt and ss
     - Slowest of 40 samples at tt
     - Bound
   * - obm_lv
     - 0.9 ns, 3.9 fF
     - 0.84 ns, 1.49 ns
     - 0.79 ns
     - 2 ns
   * - obm_hv
     - 2.1 ns, 5.9 fF
     - 1.19 ns, 1.48 ns
     - 1.33 ns
     - 5 ns

Every release in the study decided and gave the same bit from both stored
states. In obm_lv the decision at ss took 1.49 ns against 1.17 ns with the
bench's own ramp and load, which leaves 1.34 times the decision under the
bound.
