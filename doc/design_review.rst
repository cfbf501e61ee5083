Design review findings
======================

This table follows the findings R1 to R12 of the design review of the plan,
with the test or run of this project that covers each. A row that no test or
run covers yet is marked open, and its item stands in ``signoff/pending``.


Findings of the review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Magic grows implants only around a cell's own diffusion, so abutting
       cells leave implant gaps (nsdm.1, psdm.1), and hv cells around a fill
       leave HVNTM and HVI gaps.
     - blocks
     - The export widens each implant region to x = 0 and x = W, and the
       template's bands to their full height.
     - Covered for ``obm_lv``: ``tests/test_magic.py`` and the drc and
       abutment checks of ``signoff run signoff/obm_lv.toml``, with the PDK's
       hd cells. Covered for the five cells of ``obm_hv`` (inv_1, tie, tap,
       tgff_1 and pufbit_1): the drc and abutment checks of ``signoff run
       signoff/obm_hv.toml``, and the HVNTM and HVI cases of
       ``tests/test_magic.py``. Covered for inv_1, fill_1, inv_1 and inv_1,
       fill_2, inv_1 in both libraries: the drc check of ``signoff run``
       places each fill cell between two inv_1 and passes, and the routed
       check passes on the block, which holds both fill cells beside every
       other cell.
   * - R2
     - A p-tap at the 0.15 um keep-out breaks diff/tap.15b beside an MV
       n-diffusion, and its top must keep 0.76 um from MV diffusion in the
       n-well (diff/tap.20).
     - blocks
     - hv407 keeps a p-tap 0.22 um from the sides, with its top at or below
       y = 1.535 um.
     - ``templates/hv407.toml`` (``keepout.ptap``) and the rule table's
       keep-out. The hv tap's p-tap lies at x = 0.22 um and ends at
       y = 1.375 um. The abutment check of ``signoff run
       signoff/obm_hv.toml`` places the tap beside inv_1 and tie in every
       flip and passes.
   * - R3
     - MV n-diffusion must keep 0.43 um from an HV n-well in the KLayout deck
       (hvdifftap.18), so an NMOS of W = 1.2 um breaks the rule.
     - degrades
     - The hv N band ends at y = 1.535 um and the retargeter stops on a width
       past its band.
     - ``tests/test_retarget.py``, case ``obm_lv__wide_nmos.mag``: an NMOS
       of W = 1.20 um stops the run with the device named and writes
       nothing. The band is 1.00 um high since finding B6.
   * - R4
     - At 5 V, sigma/mu of delay is 0.3 to 0.5 %, so a loose target passes a
       prediction with sigma zero, doubled, or with rise and fall swapped.
     - blocks
     - Mean within 1 % and fresh sigma within 0.78 to 1.22 times the
       prediction, per edge and corner, with a fine offset grid.
     - Open. The sizing loop is not built.
   * - R5
     - Snapping pins to the nearest column after compaction can put facing
       pins on one column or push the width past the site.
     - blocks
     - Columns are assigned left to right before site rounding, and bound
       both graphs.
     - ``tests/test_retarget.py``: the width proof on inv_1, tie and tap and
       on six cases of two facing pins at phases 0 to 0.40 um of the 0.48 um
       pitch, which also check that facing pins never share a column. The
       uncompacted graph keeps each column unless the source lies further
       right (B7). ``tests/test_retarget_parts.py`` covers the column
       assignment of pins closer in y than the li1 spacing.
   * - R6
     - Comparing the two PUF totals passes a reversed offset sign or a
       doubled noise.
     - blocks
     - Compare die by die, with zero disagreements allowed.
     - Open. pufbit_1 and its benches are not built.
   * - R7
     - arb_1's resolution time at equal arrival is set by numerical rounding,
       and extracted asymmetry moves the balance point.
     - degrades
     - The bench bisects to the balance point and bounds the time constant
       there.
     - Open. arb_1 is not built.
   * - R8
     - Starting the sizing loop from the copied widths leaves no area to spend.
     - degrades
     - Start from minimum widths, and fail an iteration that moves nothing.
     - Open. The sizing loop is not built.
   * - R9
     - Two corners named tt let ``make full`` overwrite committed Liberty, and
       the hvl library is not installed.
     - degrades
     - Corners are named as the PDK names them, and full mode writes only
       under ``build/full/``.
     - ``tests/test_char.py``: ``obmove char`` reads its corners from the
       sign-off configuration and refuses two corners with one name, in both
       orders of their other fields. The corners of ``signoff/obm_lv.toml``
       and ``signoff/obm_hv.toml`` are named as the PDK names them. Open for
       ``make full``, which is not built.
   * - R10
     - Timing-driven placement removes buffers and resizes the matched
       chains.
     - degrades
     - Every block instance is dont_touch, and the flow fails on a changed
       instance count.
     - The block flow, ``block/route.tcl``, runs no resizer and no clock-tree
       synthesis, so nothing marks instances dont_touch. The instance and
       wiring check ``python -m obmove.block.instances`` compares the routed
       database with ``block/obm_LIB/idcap.v`` both ways and fails on a
       missing, changed or added instance, or on a net that joins other
       pins. ``tests/test_block_instances.py`` removes and adds one instance.
       The matched chains are not built yet.
   * - R11
     - One ngspice process per table point needs about 4.5 hours on 2 cores.
     - blocks
     - One ngspice session per cell and corner, stepping with ``alter``.
     - ``obmove char`` runs one ngspice session for each bench of a cell at
       a corner, fed through a pipe, and changes its sources with ``alter``.
       Copies of the cell, one for each load, share a transient, and a setup
       or hold search runs 8 copies and a reference in one transient. The
       char_lv stage of ``taskset -c 0,1 make check`` in
       ``doc/results.rst`` gives the time.
   * - R12
     - 1000 dies in one session need about 22 GB.
     - degrades
     - 40-die sessions side by side, each under 2 GB.
     - Open. ``make full`` is not built.


Findings while building
-----------------------

These cases came up while the source cells were drawn and went through
sign-off, and while the first cells were moved onto the hv407 row.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Every hd cell of the PDK carries an HVTP band from y = 1.25 um to the
       row top. A cell without it, between hd cells in two rows that share
       VPWR, leaves HVTP shapes that meet only at a corner (hvtp.1, hvtp.2).
     - blocks
     - lv272 draws the HVTP band in every cell, so its PMOS is
       ``sky130_fd_pr__pfet_01v8_hvt``, as in the hd cells.
     - The abutment check of ``signoff run signoff/obm_lv.toml``.
   * - B2
     - The hd cells draw NPC to their sides. A poly contact of an lv cell
       near its side leaves NPC 0.08 um from its neighbour's (npc.2).
     - blocks
     - lv272 has an NPC band that the export widens like the implants.
     - The abutment check of ``signoff run signoff/obm_lv.toml``.
   * - B3
     - In the tap cell, VPB is VPWR's net and VNB is VGND's, and Magic's
       ``lef write`` gives one pin for each net, so a four-port tap has no
       VPWR pin.
     - degrades
     - The tap has only VGND and VPWR, as the PDK's tapvpwrvgnd_1 has.
     - The lef and lvs checks of ``signoff run signoff/obm_lv.toml``.
   * - B4
     - The lv272 row puts every poly contact in one NPC band, so the pads of
       a cell lie in one line at least 0.48 um apart (poly.2), and a pad whose
       li leaves the band keeps 0.34 um from each contact beside it (li.3).
       tgff_1 has 16 pads, four of them for clocked columns whose NMOS and
       PMOS take opposite clocks. It is 26 sites wide, where the PDK's
       dfxtp_1, whose poly contacts lie at several heights, is 16.
     - degrades
     - Accepted for the source library, whose cells stand for a user's own.
       A trial that joined the same-clock stubs of the clocked columns in
       poly bars, which needs the transmission gate fed from m1, reached 25
       sites but put two data nets on one met1 track, so it was not kept.
       The area is compared with the PDK's in ``doc/results.rst``.
     - ``signoff run signoff/obm_lv.toml``, area figure of tgff_1.
   * - B5
     - A cross-coupled latch cannot be drawn as an exact mirror. Node a must
       reach the gates of the right half and b those of the left half. A
       wire that crosses the centre line is its own mirror only if its net
       is, so the wires of a and b cannot both be mirror images. In
       pufbit_1, a crosses on met1 at y = 1.605 um and b at y = 0.865 um.
       The plan's mirrored compaction writes the right half as the mirror of
       the left, which would merge a and b on the centre line.
     - blocks
     - For the retargeter's mirrored compaction, the crossing wires of a symmetric cell
       are compacted as a pair and are not mirrored. Every other shape of
       pufbit_1 mirrors exactly, and the extracted wiring capacitance of a
       and b differs by 0.5 %, listed in ``doc/cells.rst``.
     - ``tests/test_drawing.py`` holds the mirror of the device layers. The
       retargeter's rule is open with row ``plan:case:mirrored_halves``.


   * - B6
     - The HVNTM that Magic grows 0.185 um around MV n-diffusion faces the
       HVNTM of the flipped row across VGND. With the N band starting at
       y = 0.385 um the two are 0.40 um apart, and ``signoff run
       signoff/obm_hv.toml`` failed hvntm.2 (0.70 um) in the abutment check.
       Magic's DRC makes its own HVNTM from the devices, so a drawn band to
       the row edge would not mend it.
     - blocks
     - The hv407 N band starts at y = 0.535 um, so the two regions are
       exactly 0.70 um apart. The largest NMOS is then 1.00 um wide.
     - The abutment check of ``signoff run signoff/obm_hv.toml``.
   * - B7
     - The uncompacted width bounds every edge below by its source x. A pin
       whose source lies right of its compacted column then cannot cover
       that column, and the uncompacted graph has a positive cycle.
     - degrades
     - In the uncompacted graph each pin keeps its compacted column unless
       its source lies further right, and then takes the first free column
       there. Every bound is at least as high as in the compacted graph, so
       the width proof still holds.
     - ``tests/test_retarget.py``, facing-pin cases, which check that every
       uncompacted column is at or right of the compacted one.
   * - B8
     - Magic grows HVNTM 0.185 um and HVI 0.18 um around MV diffusion, past
       the 0.15 um diffusion keep-out, so the export stopped on an implant
       past the cell sides.
     - blocks
     - The export clips HVNTM and HVI regions that lie inside their band at
       the cell sides, where the neighbour's band continues them. Every
       other implant past a side still stops the export.
     - ``tests/test_magic.py`` and the drc and abutment checks of
       ``signoff run signoff/obm_hv.toml``.
   * - B9
     - Leakage read from a transient 5 to 7 ns after the last edge was 100 to
       200 times the DC value in seven of the eight states of tgff_1, for
       example 10.2 nW against 54 pW in !CLK&!D&Q at tt. A node between two
       transistors that are both off settles only through leakage and still
       draws nA. The arcs check of ``signoff run signoff/obm_lv.toml`` failed
       on it.
     - degrades
     - ``obmove char`` holds each flop state for 10 ms and reads the
       leakage over its last millisecond. Combinational cells take an
       operating point for each input state.
     - The arcs check of ``signoff run signoff/obm_lv.toml``, leakage items
       of tgff_1 at both corners.
   * - B10
     - The wiring of a and b couples unequally to rstb and RST, which switch
       when RST falls. By ``benches/pufbit_nodes.py`` the coupled step
       differs by 22.4 mV in obm_lv and 250 mV in obm_hv, against a bound of
       1.5 mV. In hv407 the re-stretch also moves the met1 tracks of a,
       rstb and b, which lie 0.37 um apart on lv272, to unequal distances.
     - blocks
     - Open, and listed in ``signoff/pending``. The tracks of a and b must
       lie at equal distances from rstb in the source, and the re-stretch
       must keep a pair of tracks equally spaced about a track between them.
     - ``make benches``, the pufbit_nodes lines.
   * - B11
     - Longest paths give each edge its least x, so a met1 wire whose left
       end only its vias bound stretched to the cell side. In hv pufbit_1
       both node wires ran from x = 0.07 um to 9.05 um.
     - degrades
     - A last step minimises the total shape width by a linear programme
       with the width fixed.
     - The met1 of hv pufbit_1 and tgff_1 in ``build/mag/hv/``, and the drc,
       lvs and abutment checks of ``signoff run signoff/obm_hv.toml``.
   * - B12
     - The plan names fill_1 as the end cell of each hv row. OpenROAD's
       ``tapcell`` can place a tap against an end cell, and the tap has no
       HVNTM, so a fill_1 there leaves an HVNTM island 0.48 um wide, where
       hvntm.1 asks 0.7 um. The review of the block (case 2 below) found
       such a tap at three core widths of a block of stand-in cells. In the
       idcap block with fill_1 ends no tap touched an end cell, and its
       routed check passed.
     - degrades
     - The end cell is fill_2, 0.96 um wide, whose band stands alone.
     - ``block/obm_hv.toml``, and the routed check of ``signoff run
       signoff/obm_hv.toml``.
   * - B13
     - ``tapcell`` puts taps twice as close in the first and last rows, 13.44
       um apart in the hv block, which leaves 12.48 um between them, less
       than hv tgff_1 at 14.88 um. A floorplan dense enough to need those
       gaps fails detailed placement.
     - degrades
     - The block is placed at 40 % utilisation, and a failed placement stops
       the flow.
     - ``make block-hv``, whose ``check_placement`` passes.
   * - B14
     - The hv block of the central cells alone cannot pass DRC. Placement
       leaves gaps of whole sites between cells, and every hv cell draws its
       n-well, HVI and HVNTM to both sides, so a gap of one site, 0.48 um,
       breaks nwell.2a (1.27 um), hvi.2 and hvntm.2 (0.7 um) and the HV
       n-well spacing (2.0 um). The tap is two sites wide and cannot close an
       odd gap. This is finding T1 of the plan's review.
     - blocks
     - fill_1 and fill_2 are drawn in obm_lv and moved to obm_hv with the
       first routed block, before the other cells of the plan. They have no
       devices, carry every band of the row, and keep their site counts.
     - The drc check of ``signoff run`` in both libraries, which places each
       fill cell between two inv_1, and the routed check, whose blocks hold
       about 450 to 530 fill cells.


Survivors of the fault draw
---------------------------

Issue 13 reports a random draw of 14 planted faults against sign-off, with
seed 20261220, of which sign-off caught 12. The two survivors each deleted a
``[[width]]`` rule from ``rules/lv272_to_hv407.toml``. Without its rule, a
shape that no shape of its group continues in x falls to the compactor's floor
of 0.005 um. No shape of the five hv cells reaches that floor, so with either
rule deleted ``obmove retarget`` writes all five cells byte for byte as
before, which a retarget of the five cells with each table showed by their
hashes. Before the cases below, every unit test passed as well.

Each rule now has a case in ``tests/cases/retarget/`` whose shape only that
rule holds. ``test_bare_shapes_keep_their_width`` in
``tests/test_retarget.py`` retargets the case and checks each shape against
the PDK rule, and it fails when the rule is deleted from a copy of the rule
table. ``test_bare_shapes_narrow_without_their_rule`` drops the rule in
memory and checks that each shape then comes out narrower than the rule, so
the case goes on exercising it.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Deleted rule
     - Why it survived
     - Covered by
   * - ``met1_fill``, m1.1 and m1.6
     - Every met1 shape of the five cells sits on a via, whose width and
       enclosure hold it, so no met1 shape reached the floor and the five
       hv cells were byte-identical.
     - ``obm_lv__bare_met1.mag``, inv_1 with a bare met1 strap of 0.14 by
       0.60 um and a bare met1 pad of 0.28 by 0.30 um. On hv407 the strap
       is held by its least width and the pad, which is shorter, by its
       least area. Deleting only the area from the rule fails the pad.
   * - ``tap_fill``, diff/tap.1
     - Every tap strip continues a contact column, whose width holds it, so
       no tap strip reached the floor and the five hv cells were
       byte-identical.
     - ``obm_lv__bare_tap.mag``, the tap cell with its p-tap drawn as one
       strip without a contact.


Cases of the second review
--------------------------

A second reading of the plan gave these cases. None of the parts they concern
is built yet, so each stands as a rule for that part and as a row of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 35 20

   * - Case
     - What fails
     - Rule for the part
     - State
   * - 1
     - Compaction pushes each edge left and places the output to suit its
       pin column, so the two latch halves of pufbit_1 and arb_1 get unequal
       wiring. By the case's figures, nodes of 3.0 and 3.3 fF with 0.15 fF
       each to the equaliser's gate step by 250 and 227 mV when RST falls by
       5 V. The 23 mV difference has one sign on every die, and against a
       15 mV mismatch sigma about 94 % of dies read the same bit.
     - Compact one half of pufbit_1 and arb_1 and mirror it about a fixed
       axis. Place pins and output buffers outside the pair, with a matching
       dummy load on the other node.
     - Built. The rule table marks pufbit_1 symmetric about x = 3.91 um,
       and ``obmove retarget`` compacts its left half and writes the right
       half as the mirror, with the wiring of a and b kept as x-mirrored
       pairs (B5). ``tests/test_retarget.py`` covers an exact mirror case, a
       case one grid step off that stops, and the mirror of hv pufbit_1. The
       node bench ``benches/pufbit_nodes.py`` still finds the coupling of a
       and b to rstb unequal in both libraries (B10).
   * - 2
     - The arb_1 bench finds the balance point but bounds only the
       resolution time there, so a cell balanced at a 100 ps lead grants the
       later of two requests 60 ps apart and still passes.
     - Bound the balance offset on the extracted cell at every corner, from
       the smallest request lead that the cell must resolve.
     - Not built yet. Row ``plan:bench:arb_1_balance``.
   * - 3
     - A reset that does not erase the stored bit passes a bench that only
       asks Q to reach a rail in time, and the planted cut of the reset net
       passes for the same reason.
     - Release from both stored states, require the node difference to fall
       below a stated limit before RST falls, and require dies beyond three
       noise sigmas to give the same bit from both starts.
     - Built. ``python3.11 -m obmove.release`` releases from both stored
       states and bounds the node difference before release, the decision
       time and the agreement of the two bits, at both corners and over 40
       samples at tt. Each library plants the reset cut against the held,
       decide and decided rows.
   * - 4
     - CI signs off at tt and ss only, and ``make full`` commits nothing, so a
       release could ship without Liberty for ff, where hold may fail.
     - Commit Liberty for all five corners, and cut a release only after
       ``signoff run`` passes with all five in each library. Everyday CI may
       keep two.
     - Not built yet. Row ``plan:view:liberty_full_corners``.
   * - 5
     - A platform made from sky130hd keeps its li1 and met2 vertical tracks
       at x = 0.23 + 0.46 k (read from the flow's ``make_tracks.tcl``), while
       hv pins lie on x = 0.24 + 0.48 k. At k = 12 the pin is centred on
       6.00 um and the nearest tracks are at 5.75 and 6.21 um.
     - ``block/platform.py`` sets the li1 and met2 vertical tracks from the
       hv407 template's pin columns, and the user guide states them.
     - Built. ``block/platform.py`` writes the tracks from the row template,
       ``doc/block.rst`` states them, and ``tests/test_block_flow.py`` fails
       when a written figure differs from the template. The router left no
       violation in the hv block.


Review of the identity bit benches
----------------------------------

A reviewer who had only issue 14, the plan and the new files read the balance
bench, the reset-release bench, the cause study, the even-track step of the
re-stretch, their rows and their tests. These are its cases.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Case
     - What it found
     - State
   * - 1
     - The balance row fails in both libraries, and the lv offset is where it
       started.
     - Partly fixed. An rstb neighbour beside a's riser brought obm_lv to
       0.08 pair sigmas, within the bound, and obm_hv to 0.60. The row
       ``obm_hv:spec:pufbit_balance`` gives the measured figures.
   * - 2
     - The ngspice tests of the release bench skipped when
       ``build/extracted`` did not exist, which is the case when ``make
       check`` runs its unit stage.
     - Fixed. They run on the committed lv schematic.
   * - 3
     - The balance bench took either bit at the low end of its span, so an
       offset on the wrong device or of the wrong sense gave the same size.
     - Fixed. The low end must read 1, since a raised threshold on
       mn_latch_a keeps a high.
   * - 4
     - The balance bench read only the sign of v(a) - v(b), so a latch that
       never regenerates would still show a flip.
     - Fixed. Both span ends must have a and b 0.9 VDD apart.
   * - 5
     - No test showed that the offset adds to the device's own delvto.
     - Fixed. A test at ss reads the delvto back after an offset.
   * - 6
     - A netlist in metres, or a device with a multiplier, would give a
       wrong sigma that passes silently.
     - Fixed. W and L must lie within 0.1 to 100 um, and mult, m and nf
       must be 1.
   * - 7
     - The sigma check uses fixed device sizes, and its 0.72 to 1.31 window
       at 40 dies lets a formula off by the square root of 2 pass at about 40 %
       odds, by the reviewer's estimate.
     - Open. The check stands as the issue asks, once at 40 dies. A later
       reading found that the upper bound 1.31 came from a wrong chi-square
       quantile. The window is now 0.72 to 1.29, the 99 % interval of 0.716
       to 1.296 rounded inwards.
   * - 8
     - When the latch never decides, decide_ns prints the window, so the row
       catches it only while the window exceeds the bound.
     - Fixed. The bench also prints ``decided``, 0 when a release never
       decides within the window, and the row ``pufbit_decided`` and a third
       reset-cut fault entry use it.
   * - 9
     - Ramp, load and window were repeated in two bench commands, and some
       limits had no stated reason.
     - Fixed. They are one ``[vars]`` entry per library, and
       ``doc/results.rst`` gives the reasons for the bounds.
   * - 10
     - held is read 2 ns after the switches open, so node charge alone
       could pass it, and the tail nodes' memory is not measured.
     - Open. LVS covers a missing latch device.
   * - 11
     - The cause study averages capacitors only, the C-only extraction cannot
       show rstb's timing, and an unnamed net would be mirrored onto itself.
     - Partly fixed. A net of neither half is refused. The timing candidate
       is stated as not measurable on these netlists.
   * - 12
     - The even-track step would move a vertical met1 wire without
       stretching it.
     - Fixed. It refuses a vertical wire in a symmetric cell.
   * - 13
     - The row ``plan:case:pufbit_1_node_balance`` went before the bench
       passed.
     - The spec rows of case 1 replace it, with the simulated offsets in
       place of the capacitance estimate.
   * - 14
     - The release bench did not check that nets a and b exist.
     - Fixed. It refuses a cell with no device on a or b.


Review of the characteriser speed and reference
-----------------------------------------------

A reviewer who had only issue 15, the plan and a description of the design
read it for faults before the Liberty was committed again. These are its
cases and what became of each.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Finding
     - Outcome
   * - 1
     - Once the Liberty is committed from the new characteriser, the
       rebuilt check compares the new tables with themselves and says
       nothing about accuracy.
     - Done before the commit. ``signoff run --only rebuilt`` compared the
       new build with the old committed Liberty of both libraries, and
       ``doc/results.rst`` gives each table's largest difference.
   * - 2
     - ngspice goes on after an ``alter`` on a missing device, and prints
       only an error line.
     - Fixed. Every load alter is read back and compared, and a line with
       ``no such`` or ``too many`` stops the cell. Tests in
       ``tests/test_char_speed.py`` cover a wrong value and a missing
       capacitor.
   * - 3
     - The edges that only set a state settle for a multiple of the fastest
       clock-to-Q, so Q or D may not have settled before a measured edge.
     - Partly fixed. Q is checked within 2 % of its rail at the end of
       every slot, and the first capture takes a measured edge's settle time
       where Q starts high. ``benches/flop_energy.py`` then found tgff_1's Q
       fall energy 18 % high, from the supply current's tail after the edge
       that sets D low, and the settle of such edges went from 1.5 to 2.5
       times the fastest clock-to-Q. The latch's internal nodes are not
       checked.
   * - 4
     - Nothing showed that a 10 ps step is fine enough for setup, hold and
       pulse width.
     - Measured at the corners and inner points of the tables against a
       2.5 ps step, within 2.5 ps. A 1 ps step does not run in ngspice.
       ``doc/results.rst`` gives the figures.
   * - 5
     - The pass rule for hold, the step limit and the warm start of a
       search were not stated or tested.
     - Stated in ``doc/characterisation.rst``. A hold trial passes where Q
       takes the held level within the degrade limit, a missing crossing
       fails, and a search stops after 12 transients. The warm-started
       searches agree with the old full-range ones within the figures in
       ``doc/results.rst``.
   * - 6
     - The planned ``tool:`` rows for the Q energy rest on a choice of
       convention. A CLK pin energy with a ``when`` condition that holds only
       where Q does not move would meet the arcs check without counting the
       clock twice.
     - No row was needed. The arcs check passed the new Q tables in all
       three configurations, since it compares energy only roughly. The Q
       tables follow the PDK's own dfxtp_1, which a kit comparison needs,
       and ``benches/flop_energy.py`` holds all six pin energies tightly.
   * - 7
     - No bench checks that a power tool's sum of the pin energies over
       several cycles equals the supplies' energy.
     - Open. It is the row ``plan:bench:tgff_1_cycle_energy``.
   * - 8
     - The per-pin energy bench has a 1 fJ floor that could let a factor
       of 2 pass on a small pin.
     - Checked. The smallest pin energy at the grid point is above 13 fJ
       at 1.8 V, and a ratio of 1.8 or more fails below the floor too. The
       bench shares no booking code with obmove char.
   * - 9
     - No CPU account showed that characterisation fits its 5 minutes, and
       a timer in Python would leave out ngspice.
     - Measured with ``/usr/bin/time`` on the command, which counts the
       ngspice processes, and each part prints the CPU time of its ngspice
       process. tgff_1 took 103 s and 106 s at the typical corners. CI's
       two characterisation stages took 6.0 minutes against 5 in the run of
       issue 15, and 4.5 and 5.2 minutes in the two runs of issue 16, which
       is the row ``plan:ci:char_five_minutes``. ``doc/results.rst`` gives
       the stage times.
   * - 10
     - The midpoint check covers the slew axis only, and a midpoint that
       joins or leaves a table changes its index between rebuilds.
     - Open. signoff's arcs check compares its own point between grid
       points, and the rebuilt check would show a changed index.
   * - 11
     - The choice between a uniform step and marks, and the rerun limit,
       were not stated.
     - Stated. The choice counts the time points that each would take, and
       a run whose measured slews ask for a step below 0.8 times its own
       runs again. Both are counts and do not depend on the machine.
   * - 12
     - The inv_1 study named its cause without a rule, and the median
       report had no failure cases.
     - The study varies the netlist and the model library apart, and its
       own deck and signoff's arcs check agree with obmove char, which
       rules the characteriser out. The report fails on a missing column, a
       value that is no number and a missing file, with tests.


Review of the sizing Monte Carlo and regression
-----------------------------------------------

A reviewer who had only issue 16, the plan, the paper and a description of
the design read it for faults. The review came after the first Monte Carlo
ran, and before the figures in ``doc/sizing.rst`` were taken. These are its
cases and what became of each.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Finding
     - Outcome
   * - 1
     - A fit with a constant returns the sample's mean speed, so the two
       ways of the objective agree by construction in the mean and differ
       only in sigma, which is 1.5 % of the objective.
     - Done. The report gives the speed's mean and sigma both ways per
       edge, and beside them the explained part of the sample sigma, the
       square root of R-squared times the sample sigma, which Equation (5)
       should match. ``doc/sizing.rst`` states that Equation (4) carries
       the constant.
   * - 2
     - A coefficient on standardised values ranks a path by its share of
       the spread, not by how much its current sets the mean speed.
     - Done. The report gives each kept term's elasticity, the share by
       which the speed moves when the current moves by a share, beside its
       normalised coefficient and share of variance, and the sum of the
       shares beside R-squared.
   * - 3
     - The constant could take part in the stopping rule, and a current
       without spread gives p-values that are not finite.
     - Checked. The constant is never dropped and does not take part in
       the rule. A current or speed without spread and a p-value that is
       not finite each stop the fit, with tests.
   * - 4
     - 40 dies cannot carry a statement that a device does not matter.
     - Measured. The synthetic test at 40 dies and 17 currents keeps a term
       of 0.35 of the variance in 94 of 100 seeds, one of 0.20 in 73 and
       one of 0.12 in 41. ``doc/sizing.rst`` says what a device that is not
       kept can still carry, and gives the 300-die run of ``make size-full``,
       which keeps six to nine terms an edge, among them the clock buffer's
       mp9 with 1.5 % of the variance of the rising edge.
   * - 5
     - The synthetic test ran at 400 dies and 6 currents, far from the real
       case, and could not tell the sign of 3 sigma.
     - Done. A case at 40 dies and 17 currents over 100 seeds bounds the
       rates of kept true and noise terms, and a case at 5 % sigma fails a
       reversed sign.
   * - 6
     - The planted swap is caught because the search fails, not because a
       recovered figure is wrong, and nothing plants a fault in the
       objective.
     - Partly. The swap stops the search, and the test reports it as
       ``synthetic regression not recovered``, which the fault entry
       requires. The sign of the objective has a test of its own (case 5)
       but no planted fault, since the plan names one fault here.
   * - 7
     - Reading a twin's delvto back proves that it was stored, not that it
       acts on the die's path.
     - Done. Each path current must follow the delvto of its devices with
       a multiple correlation of 0.99 or more, each coefficient negative for
       NMOS and positive for PMOS, or the run fails.
   * - 8
     - The test before a test moves it, and the effect of the earlier
       test's offset was not measured.
     - Measured with ``benches/size_history.py``. ``doc/sizing.rst`` gives
       the figures.
   * - 9
     - The 5 ps step rested on one scratch run of six dies at tt.
     - Partly. ``benches/size_step.py`` measures the step at tt and ss on
       six dies at the nominal offsets and 2 ps either side. A full search
       of 40 dies at a 1 ps step was not run, because it would take about
       an hour of a core for each corner.
   * - 10
     - The time was not stated, and eight rounds would break the budget.
     - Done. The round limit is six, and ``doc/results.rst`` gives the time
       of the size stage of CI.
   * - 11
     - The cross-check's upper bound let through an excess that Liberty's
       own setup rule excludes, and the nominal value came from a session
       that the Monte Carlo does not share.
     - Done. The least D-to-Q must lie at or below setup plus 1.1 times
       clock-to-Q, with 2 % for the two benches. One more copy in the Monte
       Carlo session takes the nominal die's delvto and must match the
       nominal session within 0.25 ps.
   * - 12
     - The seed tests compared delvto and currents only, and nothing tested
       the same draw at tt and ss or the independence of two seeds.
     - Done. A rerun of a seed repeats a transient's delays as well. Seed 11
       draws the same delvto at tt_mm and ss_mm, less each corner's own
       shift, and seeds 11 and 12 correlate below 3 over the square root of
       the device count.


Review of the routed block
--------------------------

Before the block flow was built past its first trial, a reviewer who had only
issue 17, the plan and a description of the intended design read it for
faults. The reviewer ran small cases of its own with the PDK's KLayout deck,
OpenROAD and OpenSTA on stand-in cells, LEF and Liberty that it wrote, and
did not read the project's files. These are its cases and what became of each.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Case
     - What it found
     - State
   * - 1
     - hv fill_1 alone is 0.48 um wide, so its n-well, HVI and HVNTM break
       nwell.1, hvi.1 and hvntm.1 in the deck.
     - Not changed. A fill cell is placed only between other cells, and the
       drc check of ``signoff run signoff/obm_hv.toml`` judges each fill
       cell between two inv_1, where it passes. Where fill_1 could stand
       alone, at a row end, fill_2 stands instead (case 2).
   * - 2
     - ``tapcell`` put a tap against the right end cell at core widths of
       15.36, 28.80 and 29.28 um, which leaves a fill_1 end cell as an HVNTM
       island (hvntm.1).
     - Fixed. The hv end cell is fill_2 (B12).
   * - 3
     - A fill cell's HVNTM band and a logic cell's HVNTM at its side must
       have the same height, or the pair leaves a notch (hvntm.2) or a bump
       (hvntm.1).
     - Holds by the export's design. The export widens every HVNTM region
       that lies inside the template's band to the whole band, in logic
       cells and fill cells alike, so every hv cell meets its neighbour with
       the band of ``templates/hv407.toml``. ``tests/test_magic.py`` covers
       the widening, and the routed check passes on the hv block.
   * - 4
     - The first and last rows get taps twice as often, which leaves no room
       there for a tgff_1 of 31 sites or more at ordinary utilisation.
     - Recorded as B13. The block is placed at 40 % utilisation, where it
       passes, and a failed placement stops the flow.
   * - 5
     - OpenSTA's list of unconstrained endpoints does not see wiring: a D
       pin moved to another bit's net, or a floating bit Q, leaves it
       unchanged, and a tie-driven port is in neither list.
     - Fixed. The instance check also compares the pins that each net joins,
       from the routed database, and ``tests/test_block_instances.py`` moves
       a D pin and leaves a Q floating. ``doc/block.rst`` says that Q[16],
       driven by the tie, is in neither list.
   * - 6
     - The tie cell had nothing to drive.
     - Fixed. Its LO drives Q[16] until the arbiter bit joins the block.
   * - 7
     - The capture protocol took only the decision and setup times, and left
       out the RST path through two inverters, its slew at the bits, the
       wire load on each bit's Q and the RST high time.
     - Fixed in part. N now adds RST's delay to the last bit and its whole
       edge there, from the routed block at each corner, and
       ``doc/block.rst`` states the RST high time. The release bench was
       run once more at the block's RST edge and Q load, whose result
       ``doc/results.rst`` gives, but the signed-off rows keep the bench's
       own ramp and load.
   * - 8
     - The instance check could be fooled: escaped names, masters only, a
       list from the routing script rather than the signed-off database, no
       count of taps.
     - Fixed in part. The check reads the database that ``[routed]`` names,
       compares full cell names and the wiring, and the block's instance
       names are plain. It does not count taps, which the routed check of
       ``signoff`` judges.
   * - 9
     - ``detailed_route -bottom_routing_layer`` stops in this OpenROAD,
       ``place_pins`` needs tracks on met3 to met5, and VPB and VNB need a
       global connection.
     - Fixed in ``block/route.tcl`` and ``block/platform.py``.
   * - 10
     - ``report_checks`` shows one path, the clock must be propagated after
       the SPEF is read, and the unbuffered CLK and RST nets need slew and
       load checks.
     - Fixed. ``block/timing.tcl`` prints the slack of every endpoint,
       propagates the clock after reading the SPEF, and reports the worst
       max slew and max capacitance slack, which
       ``python -m obmove.block.timing`` holds at zero or above.



Review of the density item
--------------------------

Before the retargeter's density work was filed, one reviewer who had no part
in it read the item against the plan and the items queued before it. These
are its findings U1 to U5 and what became of each.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Case
     - What it found
     - State
   * - U1
     - ``make lib-hv`` rewrites ``sizing/tgff_1.toml`` from the hv
       schematic and the tt Liberty. Once the sized cell ships, the
       equal-area and equal-CLK-load baseline would silently become the
       sized cell's own.
     - Open, for the second part of the sizing loop, whose item carries the
       fix. No sized cell exists yet, so the record still holds the
       copied-width cell. ``make lib-hv`` rewrote it on the denser layout,
       and ``doc/results.rst`` gives its old and new figures.
   * - U2
     - Denser pieces cut the junction area of tgff_1's latch nodes, so a
       prediction stored before the density work would miss a fresh Monte
       Carlo for a reason that is not the prediction's.
     - Met by order. The density work landed first, and the size stage of
       CI runs on the 31-site tgff_1.
   * - U3
     - A critical path adds up to the width by construction, so a test of
       its sum proves nothing, and a path that stops at a pin's column hides
       the arc that chose the column.
     - Built. The path goes on through each column to the solve that chose
       it and prints both roundings. ``test_inv_1_path_names_its_diffusion_chain``
       and ``test_inv_1_path_goes_through_pin_columns`` in
       ``tests/test_retarget.py`` check the names and edges of inv_1's steps,
       with and without its gate contact moved.
       ``test_pin_rounds_up_to_its_column`` and
       ``test_one_unit_past_a_column_costs_a_site`` in
       ``tests/test_retarget_density.py`` run ``obm_lv__pin_on_column.mag``
       and ``obm_lv__pin_past_column.mag``, whose widths column rounding
       sets.
   * - U4
     - hv tgff_1 at 25 sites had no stated means, since its poly contacts
       already sit over their gates.
     - tgff_1 reaches 31 sites. The row ``plan:area:tgff_1_hvl`` of
       ``signoff/pending`` holds the 25 sites of hvl's dfxtp_1 with the
       arcs of the 31-site critical path.
   * - U5
     - The planted spacing fault says that li.3 sets inv_1's width, which
       turns false once the gate contact moves onto the gate.
     - Fixed. ``tests/faults/drop_spacing_arc.patch`` now leaves out the
       diff/tap.15a arcs, one of which lies on tgff_1's critical path. The
       faults check of ``signoff run signoff/obm_hv.toml`` catches it in
       drc.


Survivors of the second fault draw
----------------------------------

A random draw of 14 planted faults with seed 20261221, made when the density
work was filed, caught 11. These are the three survivors and what covers
each now.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Fault
     - Why it survived
     - Covered by
   * - Deleting the ``[[spacing]]`` entry poly.5 (``field_poly`` to ``tap``,
       0.055 um)
     - No field poly of the five hv cells faces a tap in y within 0.055 um,
       so the rule made no arc and the cells were byte-identical. They still
       are after the density work.
     - ``test_poly5_holds_the_strip_beside_a_tap`` and
       ``test_poly5_corner_at_its_limit`` in
       ``tests/test_retarget_density.py``. ``obm_lv__poly_beside_tap.mag``
       holds a poly strip beside the tap's p-tap, and the strip sits
       0.055 um from it with the rule and overlaps it without.
       ``obm_lv__poly_above_tap_050.mag`` and ``_055.mag`` put the strip
       0.050 um and 0.055 um above the p-tap, just inside and at the
       corner limit.
   * - Deleting licon.11 (``diffusion_contact`` to ``gate``, 0.055 um)
     - licon.5 keeps the source's enclosure of a contact toward its gate up
       to 0.06 um, and a legal source keeps a contact 0.055 um from its gate,
       so licon.11 never asked for more. Since the density work licon.11
       appears on the critical paths of tie, tgff_1 and pufbit_1, but an
       enclosure arc of the same weight holds each of those contacts too,
       and with the entry deleted the five cells are still byte-identical.
     - ``test_licon11_holds_a_contact_beside_its_gate``.
       ``obm_lv__contact_near_gate.mag`` draws the contact 0.050 um from its
       gate, and licon.11 moves it to 0.055 um. Without the rule it stays at
       0.050 um.
   * - Deleting one of the two n-diffusion contacts of a source of lv inv_1
     - The other contact still joins the source to its li1, so drc, lvs and
       lef pass in both libraries.
     - None needed. A second contact on a source lowers its resistance and
       is a drawing choice that no rule asks for. The extracted netlist
       that the characterisation uses holds whatever contacts the cell has.


Findings while building the density work
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Case
     - What it found
     - State
   * - D1
     - With shrinking pieces, pufbit_1 came out 18 sites, and its offset
       grew from 0.60 to 0.94 pair sigmas at tt. pufbit_bias read 0.725
       and one sample of pufbit_same_bit_samples failed in ``signoff run
       signoff/obm_hv.toml``. The latch nodes lost junction capacitance
       while the unequal coupling of their wiring stayed.
     - Fixed in the rule table. ``source_pieces`` names pufbit_1, whose
       pieces keep up to their source widths. It is written byte for byte
       as before and stays at 19 sites.
       ``test_source_pieces_keep_pufbit_1_as_drawn`` checks 19 sites with
       the entry and 18 without.
   * - D2
     - A contact across the seam of two abutting diffusion rects got no
       enclosure arc, since the enclosure came only from a rect that holds
       the whole contact in x. The contact could slide out of its
       diffusion, and Magic counted five licon.5a errors on the case.
     - Fixed. Each side of a contact takes its enclosure from the rect
       that holds that edge, up to a seam inside the contact.
       ``test_contact_across_a_seam_stays_enclosed`` runs
       ``obm_lv__contact_beside_gate.mag``. No hv cell changed.
   * - D3
     - A diffusion rect that ends short of a gate, with the rest of the
       diffusion up to the gate in another rect, gets a poly.4 arc of
       0.075 um to the gate's poly end, which it meets at no gap in y. The
       merged diffusion touches that poly, so no rule asks for the arc.
     - Open, as a listed miss. ``test_contact_at_a_seam_takes_licon11``
       is marked as an expected failure on
       ``obm_lv__contact_flush_seam.mag``, where the contact stays 0.075 um
       from the gate instead of 0.055 um. The arc costs width and makes no
       DRC error.
   * - D4
     - The case ``obm_lv__contact_on_gate.mag``, a poly contact edge to edge
       on the NMOS gate's poly, stopped with a positive cycle. The contact's
       edge pulls the gate's top above its diffusion in the re-stretch, so
       the poly.7 walk, which now steps only onto diffusion that covers the
       gate's whole height, stops the run first.
     - The case still stops and writes nothing. Its message now names the
       gate, its side and poly.7, and ``tests/test_retarget.py`` checks
       those words.
   * - D5
     - Once the cell widths changed, the abutment check of ``signoff run
       signoff/obm_hv.toml`` placed fill_1 between two taps and failed
       hvntm.1. The tap has no MV n-diffusion and so carried no HVNTM, and
       fill_1 alone holds an HVNTM band 0.48 um wide. tap and fill_1 had not
       changed. The earlier sample had not placed them so.
     - Fixed in ``templates/hv407.toml``, which names HVNTM as a marker, so
       every cell carries the band, the tap too. The abutment check passes.
       ``tests/test_magic.py`` checks the band in a cell with diffusion and
       in one without, and ``tests/test_template.py`` refuses a band given
       both as an implant and as a marker.


Findings on the Liberty and the guides
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Case
     - What it found
     - State
   * - F1
     - Leakage read 10 us after setting a state was up to 10 % high at tt.
       The hold search at ss started a slow D edge before the master
       settled.
     - Fixed in ``obmove char``. The rows tgff_leakage and
       tgff_hold_slow_data hold both.
   * - F2
     - The hv cell table, the block guide and B13 kept inv_1's and tgff_1's
       widths from before the density work. The pin capacitance text said
       the charge is taken during the ramp, not until the cell settles.
     - Fixed.
