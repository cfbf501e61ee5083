Results
=======

This page gives the measured figures of the project, each with the command
that produced it.


CI time
-------

The command ``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` ran on a clean
clone of main, so it used two cores and built its Python environment from
nothing. The times are those that ``make check`` prints for each stage,
rounded to tenths of a minute.

.. list-table::
   :header-rows: 1

   * - Stage
     - What it runs
     - Time
   * - unit
     - Python environment set-up, then ``pytest`` (187 tests)
     - 0.7 min
   * - obm_lv
     - export of five cells, then ``signoff run signoff/obm_lv.toml`` with
       its faults check
     - 0.4 min
   * - obm_hv
     - retarget and export of three cells, then ``signoff run
       signoff/obm_hv.toml`` with its faults check, which retargets the
       cells again from the patched compactor
     - 0.5 min
   * - pending
     - prints ``signoff/pending``
     - 0.0 min
   * - Whole run
     - ``.ci/run``, which calls ``make check``
     - 1.6 min

The CI budget is 60 minutes on two cores.


Source cells in sign-off
------------------------

``signoff run signoff/obm_lv.toml`` ends in SIGNOFF OPEN. The drc, abutment,
lvs, pex, lef, original, rebuilt and faults checks pass for inv_1, tie, tap,
tgff_1 and pufbit_1, and abutment includes the PDK's hd cells on the unithd
row. The logic check passes for every cell but pufbit_1, whose Q after
release is set by mismatch and is judged by its reset-release bench when
that bench exists. The faults check catches the cut reset net of pufbit_1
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


Target cells in sign-off
------------------------

``signoff run signoff/obm_hv.toml`` ends in SIGNOFF OPEN. The drc, abutment,
lvs, pex, lef, original, logic, rebuilt and faults checks pass for inv_1, tie
and tap of ``obm_hv``. Abutment covers every pair and flip of the three cells
on the obm_hv site. The faults check catches the dropped li.3 spacing arc
(``tests/faults/drop_spacing_arc.patch``) in drc. In that run the rebuilt
inv_1 is 1.44 um wide and its li1 shapes come closer than 0.17 um, which
both the KLayout deck and Magic report as li.3, and the narrower cell also
leaves n-well and HVI gaps in the rows that ``signoff`` places by the
committed LEF. The open items are liberty, arcs and routed.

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


Flip-flop area against the PDK
------------------------------

The PDK's ``sky130_fd_sc_hd__dfxtp_1`` is 7.36 um by 2.72 um in its LEF,
which is 20.0192 um2. ``obm_lv__tgff_1`` is 32.5312 um2, 1.62 times as
large. The cause is the single band of poly pads of the lv272 row, finding
B4 of ``doc/design_review.rst``.
