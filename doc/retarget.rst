Retargeter
==========

``obmove retarget`` moves a source cell of the lv272 row onto the hv407 row.
It reads ``cells/lv/obm_lv__NAME.mag`` and writes
``build/mag/hv/obm_hv__NAME.mag``, and it never writes the source. The
thin-oxide devices become the PDK's thick-oxide devices, the cell is stretched
to the taller row, and its shapes are compacted in x under the target rules.
The export then turns the target ``.mag`` into GDS and LEF, as it does for
the source cells.


Running it
----------

You normally run the retargeter through make::

    make retarget-hv    # build/mag/hv/*.mag
    make export-hv      # build/gds/hv/*.gds and build/lef/hv/*.lef
    make signoff-hv     # signoff run signoff/obm_hv.toml
    make lef-hv         # copy the rebuilt LEF into lef/hv/

``HV_CELLS`` in the Makefile lists the cells that are moved. To move one cell
by hand, run::

    build/venv/bin/python -m obmove.cli retarget --rules rules/lv272_to_hv407.toml \
        --out-dir build/mag/hv --work-dir build/retarget cells/lv/obm_lv__inv_1.mag

The run prints the result of each step. For inv_1 it prints, among other
lines::

    retarget obm_lv__inv_1: device map, 38 shapes, 2 devices
    retarget obm_lv__inv_1: poly contact polycont (0.180 1.100 0.350 1.270) beside the gate pmoshvt (0.785 1.485 0.935 2.485) moves onto the gate, 1.92 -> 1.44 um
    retarget obm_lv__inv_1: compaction graph of 78 nodes and 304 arcs
      pin A on column x = 0.72 um
      pin Y on column x = 1.20 um
    retarget obm_lv__inv_1: source width 1.38 um, compacted 1.39 um rounded to 1.44 um, uncompacted 1.85 um rounded to 1.92 um
    retarget obm_lv__inv_1: critical path in build/retarget/obm_hv__inv_1.path.txt
    retarget obm_lv__inv_1: Magic full DRC count 4 on the lone cell (designer feedback, not sign-off)

The retargeter writes the critical path of each cell's width to
``build/retarget/obm_hv__NAME.path.txt``. Add ``--explain`` to print it as
well. Read the section on the critical path below when you want to know why a
cell is as wide as it is.

The Magic count is taken on the cell alone, without neighbours or taps, so it
contains the latch-up and n-well tap errors of a lone cell and the n-well
enclosure of p-diffusion at the cell sides, which a neighbour's n-well meets
in a row. No test or CI gate reads it. Sign-off is ``signoff run
signoff/obm_hv.toml``. Use ``--no-magic`` to skip the count.


Rule table
----------

``rules/lv272_to_hv407.toml`` holds everything that the three steps take from
the PDK. Each rule names the PDK rule it stands for.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Section
     - Contents
   * - ``source_template``, ``target_template``
     - The two row templates.
   * - ``source_prefix``, ``target_prefix``
     - The cell name prefixes, ``obm_lv__`` and ``obm_hv__``.
   * - ``[layers]``
     - The target Magic layer of every source layer.
   * - ``[[device]]``
     - For each transistor layer, the source and target model, the band, the
       target length and the least target width.
   * - ``[groups]``
     - Named sets of target layers that the rules below use.
   * - ``[planes]``
     - The layers that connect in each Magic plane.
   * - ``source_pieces``
     - The cells whose diffusion pieces keep up to their source widths,
       pufbit_1 here.
   * - ``[symmetric]``, ``[fixed_sites]``
     - The cells mirrored about an axis, and the cells of a fixed site count.
   * - ``[gate_contacts]``
     - The groups and the enclosure by which a poly contact moves onto its
       gate.
   * - ``[[width]]``, ``[[exact]]``
     - Least width in x, with an optional least area and an optional
       ``shrink_continued``, and exact width of contacts.
   * - ``[[spacing]]``
     - Least spacing between two groups.
   * - ``[[enclosure]]``
     - Least enclosure in x of a contact by the shape it sits in.
   * - ``[[overhang]]``
     - Least extension of source and drain diffusion beyond a gate.
   * - ``[[keepout]]``
     - Least distance of a group from the cell sides. ``"template"`` takes the
       value from the target template's ``keepout`` section.


Step 1, device map
------------------

The run first maps every layer. A transistor layer whose model has no
``[[device]]`` entry stops the run, and so does any layer that ``[layers]``
does not name. Each gate rectangle is one device. Its W is its height and its
L its width, because gates run vertically. The target W copies the source W
with a floor of ``min_width`` (0.42 um), and L becomes ``length`` (0.50 um).
A target W above the target band's height stops the run, because the first
release draws no fingers.

.. list-table::
   :header-rows: 1

   * - Source layer and model
     - Target layer and model
     - Band limit on hv407
   * - ``nmos``, ``sky130_fd_pr__nfet_01v8``
     - ``mvnmos``, ``sky130_fd_pr__nfet_g5v0d10v5``
     - 1.00 um
   * - ``pmoshvt``, ``sky130_fd_pr__pfet_01v8_hvt``
     - ``mvpmos``, ``sky130_fd_pr__pfet_g5v0d10v5``
     - 1.40 um


Step 2, re-stretch
------------------

The re-stretch maps y from the source row to the target row. It is a
piecewise linear map through anchor lines that each template names, from the
row bottom up: the row bottom, the top edge of the li1 rail, the n band's
bottom and top, the n-well bottom, the p band's bottom and top, the bottom
edge of the upper li1 rail and the row top. Below the row bottom and above the
row top, y moves with the nearest anchor.

Every device must start on its band's bottom. The map then adds one anchor
for each device width, from the source band bottom plus the source W to the
target band bottom plus the target W, so each diffusion keeps its edge on the
band base and takes its target W. Where a device fills its source band, one
source y has two targets. The map jumps there, and the y itself takes the
lower target, so that the poly that ended on the old diffusion edge follows
the new one.

Contacts keep their size about their mapped centre, and a shape that met a
contact's edge in y keeps meeting it. The run stops if the map would bring
two anchor lines closer, because compaction in x cannot widen a gap in y.

The rails, the rail contacts and the n-well are not stretched. They are drawn
again from the target template once the width is known.


Step 3, compaction in x
-----------------------

Every left and right edge of every shape is a node of a constraint graph,
with two more nodes for the cell's sides. Each arc is a lower bound
``x[head] - x[tail] >= weight``:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Arc
     - Where it is drawn
   * - keep-out
     - From the left side to each shape, and from each shape to the right
       side, by its group's keep-out.
   * - width
     - Gates take their target L exactly, contacts their size. A shape that
       no shape of its group continues in x takes the least width, and for
       li1 and met1 the width that meets the least area at its height. A
       shape that its group continues in x takes at most its source width.
       Under a ``[[width]]`` entry with ``shrink_continued = true``, which
       the diffusion entry has, a piece that a neighbour of its group
       continues over the piece's whole height takes only what its other arcs
       need.
   * - connection
     - For shapes that touch or overlap in one plane, every pair of their
       edges keeps its source order, edges that coincide stay together, and
       shapes that overlap in x keep an overlap of their source overlap up to
       0.17 um.
   * - spacing
     - Between shapes of two groups that are not connected and face each
       other in y closer than the rule. Where they are apart in y by g, the
       arc is the rest of the euclidean distance, the square root of
       d squared less g squared.
   * - enclosure
     - From a contact's host to the contact on both sides, by the rule's
       value, or the source's enclosure up to ``source_up_to`` where the rule
       asks for more in one direction only.
   * - overhang
     - From each gate to the far end of the diffusion beside it, or to the
       next gate, by 0.25 um (poly.7). The walk from the gate steps only onto
       diffusion pieces that cover the gate's whole height, as Magic's poly.7
       rule does, so the diffusion stays as wide as the gate for 0.25 um.
   * - gate contact
     - From a gate to a poly contact that was moved onto it, on both sides,
       by the contact enclosure of ``[gate_contacts]`` (licon.8, 0.05 um).

Longest paths from the left side, by Bellman-Ford, give the least x of every
edge. A positive cycle means the constraints cannot all hold, and the run
stops and lists each edge and arc on the cycle.

A contact keeps its size while the shape around it may grow, as a gate's poly
grows from 0.15 to 0.50 um around a poly contact that was wider than it. The
connection arcs of a contact therefore keep only its edges that coincide with
another shape's, and the enclosure rules place it inside its host.

Pins then take their columns, x = 0.24 + 0.48 k on hv407, one at a time.
The run solves the graph, takes the waiting pin with the least left edge, and
gives it the first column whose left edge, 0.085 um left of the column, lies
at or right of the pin's least left edge, and that no pin facing it in y
holds. The column then bounds the pin's left edge above and its right edge
below, so the pin's li1 covers a 0.17 um strip about the column, and the
graph is solved again before the next pin. A pin held to its column moves
the shapes right of it, so a column chosen from an earlier solve could lie
left of where the next pin can go. In hv tgff_1, columns chosen all from one
solve end in a positive cycle. Only when every pin is placed is the right
side rounded up to whole 0.48 um sites, and the rails, rail contacts and
n-well are drawn across the width.

Least positions stretch a wire whose far end nothing holds, such as a met1
wire whose left end is bounded only by its vias, all the way to the cell
side. A last step therefore solves a linear programme (scipy's HiGHS) over the
same arcs with the right side fixed at the rounded width, which minimises the
total width of all shapes and then pulls every edge a little to the left. The
arcs form a difference system, so the optimum lies on whole grid units, and
the run checks every arc on the result.

The uncompacted width is solved from the same graph, with every edge also
bound below by its source x and the right side by the source width. Each pin
keeps its compacted column unless its source position lies further right, in
which case it takes the first free column at or right of that position. Every
bound of the uncompacted graph is then at least as high as in the compacted
graph, so the compacted width can never exceed the uncompacted width.
``tests/test_retarget.py`` holds this for every moved cell and for the cases
in ``tests/cases/retarget/``.


Gate contacts
-------------

A poly contact drawn beside its gate on lv272 takes a column of its own in x.
The taller hv407 row has room between the n and p bands for the contact on
the gate's own poly, since the 0.50 um gate holds a 0.17 um contact with
0.05 um of poly on each side. ``[gate_contacts]`` in the rule table names the
contact, poly and li1 groups and the enclosure.

The move applies to a poly contact when all of these hold:

- Its poly reaches a gate, and it overlaps none of the gates it reaches in x.
- It sits in exactly one li1 shape, and that shape touches nothing else in
  its planes, as an input pin's pad does.
- One of its edges or its pad's edges lies on the critical path of the cell.

The run then centres the contact and its pad on the gate nearest in y,
holds the contact inside the gate by the enclosure, and compacts the cell
again. It keeps the move only when the cell gets narrower in sites. A move
that breaks a rule, or leaves the cell as wide, is dropped and the run says
why. No cell is named in the code.

On the hv cells of this release the move applies to inv_1, which goes from 4
to 3 sites. 14 of the 16 poly contacts of tgff_1 already sit over their
gates. The other two are candidates. The one on the critical path leaves the
cell at 31 sites and so stays where it was drawn, and the other lies off the
path and is not tried. A symmetric cell is not tried. The tie's two poly
contacts sit on li1 that runs on to other shapes, so neither is a candidate.


Critical path
-------------

Every compaction writes the chain of arcs that sets the cell's width to
``build/retarget/obm_hv__NAME.path.txt``. Each step gives the distance it
adds, the position it reaches, its rule or reason, and the two edges it
joins, with each shape named by its target layer and its source layer and
rectangle. The steps add up to the cell's width by construction.

Columns are chosen outside the graph. Where the chain reaches a pin's column,
it goes on from that pin's least position in the solve that chose the column,
and two steps of their own follow: the rounding up to the column and the
li1 across it. The last step rounds up to whole sites. A symmetric cell's
chain runs across its left half to the axis, then rounds the half up to half
sites and adds the mirror image.

For hv inv_1 the chain runs along the n-diffusion: keep-out 0.15 um, contact
enclosure 0.06 um, contact 0.17 um, poly.4 0.065 um to the gate's poly, gate
0.50 um, and the same back out to the right keep-out, 1.39 um in all, rounded
to 3 sites. Run ``obmove retarget --explain`` on a cell to see its chain.


Cells of a fixed site count
---------------------------

``[fixed_sites]`` in the rule table names the cells whose width in sites is
their function, with that count. fill_1 and fill_2 are listed with 1 and 2.
A fill cell has only its rails and n-well, which the retargeter draws anew
across the target width, so no shape of it bounds the width, and without the
entry fill_2 would come out as wide as fill_1. The compaction adds a lower
bound of that many sites on the right side and stops when the cell needs
more.


Symmetric cells
---------------

``[symmetric]`` in the rule table names the cells whose two halves must stay
equal, with the axis in source x. pufbit_1 is listed with its axis at
x = 3.91 um. For such a cell the retargeter first pairs every shape with its
mirror image about the axis. An image at the same height is the symmetric
part. The wiring of the two latch nodes, which must cross the axis, mirrors in
x only, at two heights (finding B5), and those shapes are paired too. A shape
without an image stops the run and is named.

The compaction then works on the left half in mirror space. It holds the
left shapes, the left pieces of shapes that cross the axis, and, for each
shape of the right half whose image lies at another height, a stand-in at
that height tied to its image's edges. The axis is the right side of this
half. A shape that meets the axis ends on it, and any other keeps half of the
largest spacing that its layer takes part in within the cell, so that it
keeps the full spacing from any image. The axis is rounded up to a multiple
of 0.24 um, so the cell is whole sites wide and each mirrored pin lies on a
column. The right half is written as the mirror of the left, and a crossing
shape runs from its own left edge to the mirror of its partner's.

``tests/test_retarget.py`` retargets ``tests/cases/retarget/obm_lv__mirror_pair.mag``,
an inverter and its mirror image, and checks that every shape of the result
has its image, and that the same case one grid step off symmetric stops. It
also checks that hv pufbit_1 mirrors about its centre but for the wiring of
the two nodes.


Stops
-----

A stop prints the cell and the reason and writes nothing.

.. list-table::
   :header-rows: 1

   * - Cause
     - Message contains
   * - A layer that ``[layers]`` does not name
     - the layer and the position of its first shape
   * - A transistor whose model has no ``[[device]]``
     - the model and its Magic layer
   * - A target W above the band
     - the device, its W and the band limit
   * - A device that does not start on its band's bottom
     - the device and the band base
   * - A gate drawn in several rectangles, or with horizontal poly
     - the gate's position
   * - Two shapes that overlap in x and are too close in y after the
       re-stretch
     - both shapes, their gap and the rule
   * - A positive cycle
     - every edge and arc on the cycle
   * - A gate with no diffusion beside it that covers its whole height
     - the gate, its side and poly.7
   * - A cell that ``[fixed_sites]`` names and that needs more sites
     - the cell, its width and its sites
   * - A cell that no shape gives a width and ``[fixed_sites]`` does not name
     - the cell and ``[fixed_sites]``
   * - A cell that both ``[fixed_sites]`` and ``[symmetric]`` name
     - the cell and both tables
   * - An output path equal to the source
     - the source path


Limits
------

- A diffusion piece that ends short of a gate, where the next piece reaches
  the gate, keeps 0.075 um of poly.4 from the gate's poly end, although the
  merged diffusion touches that poly and no rule asks for it. This costs
  width in a drawing split so, and ``tests/test_retarget_density.py`` lists
  it as an expected failure (case D3 of ``doc/design_review.rst``).
- The cells named in ``source_pieces`` keep their diffusion pieces up to
  their source widths, and symmetric cells never move a gate contact. Both
  hold for pufbit_1, whose balance rests on its drawn junctions.

- The retargeter reads no sizing table yet. Its y map gives one target width
  to each source width, so two devices of one source width cannot be sized
  apart. This is row ``plan:retarget:sizing_widths`` of ``signoff/pending``.
- A shape that spans the top of a band in which a device fills the source
  band is stretched across the jump of the y map. In hv tgff_1 a met1 track of
  0.23 um crosses the n band top and becomes 0.58 um tall.
- The re-stretch does not keep met1 tracks evenly spaced. In pufbit_1 the
  tracks of a, rstb and b lie 0.37 um apart on lv272 and at unequal distances
  on hv407, so a and b couple unequally to rstb. The bench of the latch nodes
  (``doc/cells.rst``) lists this as a miss.
- A poly end cap below an NMOS or above a PMOS is stretched with the space
  around it, so it is longer on hv407 than the 0.13 um that poly.8 needs.
  On inv_1 the end cap below the NMOS is 0.39 um and the one above the PMOS
  is 0.65 um, because the PMOS of W = 1.00 um ends 0.40 um below the p band
  top. The extra poly adds gate capacitance that the extracted netlist
  contains.


Planted fault
-------------

``tests/faults/drop_spacing_arc.patch`` makes the compaction leave out the
diff/tap.15a spacing arcs, which keep separate diffusion regions 0.30 um
apart. It is a ``[[fault]]`` of ``signoff/obm_hv.toml`` whose build runs
``make export-hv``, so the hv cells are retargeted again with the patched
code, and drc must fail. The critical path of hv tgff_1 holds such an arc
between its first two n-diffusion regions, so the patched tgff_1 solves to
14.29 um instead of 14.77 um and its diffusion regions come closer than
0.30 um.

Until the density work the fault left out the li.3 arcs, which set inv_1's
width through its input pin. With the poly contact on the gate, inv_1's width
comes from its diffusion chain with or without li.3, so the fault moved to a
spacing arc on a critical path that ``--explain`` shows.
