Routed block idcap
==================

``idcap`` is the block that takes the cells of each library through a real
placer and router. It holds a 16-bit array of identity bits, pufbit_1, and a
16-bit capture register of tgff_1 that samples them. Two inv_1 buffer RST to
the bits, and a tie cell drives the seventeenth output bit low. The flow adds
the library's taps, end cells and fill. The same block is built in
``obm_lv`` and in ``obm_hv``, and ``signoff``'s routed check judges the DRC
and LVS of each.

The arbiter bit of the plan, an arb_1 raced by two matched inverter chains
into a seventeenth capture flop, joins the block when arb_1, inv_2, inv_4 and
buf_2 exist. Until then Q[16] is tied low, so the block's ports keep their
final width. The row ``plan:block:idcap_arbiter`` of ``signoff/pending``
stands for it.


Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock of the capture register, rising edge
   * - RST
     - input
     - high equalises the identity bits, and its fall releases them
   * - Q[15:0]
     - output
     - the captured identity bits
   * - Q[16]
     - output
     - 0, until the arbiter bit joins the block
   * - VPWR, VGND
     - supply
     - met5 straps of the power grid


Netlist
-------

``block/write_idcap.py`` writes the structural netlist of one library from its
cell-name prefix. ``make block-netlists`` runs it for both libraries and
overwrites the committed files ``block/obm_lv/idcap.v`` and
``block/obm_hv/idcap.v``. Each file says that it is generated, and
``tests/test_block_flow.py`` fails when a committed file differs from the
generator's output.

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Connections
   * - ``rst_invert``
     - inv_1
     - A = RST, Y = ``rst_n``
   * - ``rst_drive``
     - inv_1
     - A = ``rst_n``, Y = ``rst_buffered``
   * - ``bit_0`` to ``bit_15``
     - pufbit_1
     - RST = ``rst_buffered``, Q = ``bit_value[i]``
   * - ``capture_0`` to ``capture_15``
     - tgff_1
     - CLK = CLK, D = ``bit_value[i]``, Q = Q[i]
   * - ``tie_spare``
     - tie
     - LO = Q[16], HI open

CLK reaches the 16 flops straight from its port, since neither library has a
buffer cell and the flow builds no clock tree.


Capture protocol
----------------

pufbit_1 has no timing arc, because its Q after release is set by mismatch.
The block is therefore used by a protocol that static timing cannot see.

1. Hold RST high for at least one CLK period, 20 ns. The release bench
   equalises the bits with RST high for 5 ns after its ramp.
2. Let RST fall.
3. Let the first capture edge of CLK come at least N periods after RST falls
   at the block's port.

``python -m obmove.block.timing`` works out N at each corner as the whole
number of periods that covers four times in series:

- the delay of RST's fall from the first inverter's input to the last bit,
  from the routed block's static timing (the wire from the port to that
  input adds less than 1 ps in both blocks);
- the rest of that falling edge at the bits, taken as its 20 to 80 % slew
  over 0.6, which is the whole edge;
- the release bench's bound on the decision time, the ``max`` of
  ``pufbit_decide`` in the library's sign-off configuration;
- the largest setup time of tgff_1's D pin over every table of the corner's
  Liberty file.

``doc/results.rst`` gives N and its four terms for each corner. The run fails
when the configuration has no ``pufbit_decide`` row or the Liberty file no
setup table.


Running the flow
----------------

You route the block of one library with ``make block-lv`` or
``make block-hv``. ``make check`` runs both, and ``make signoff-lv`` and
``make signoff-hv`` run them before ``signoff``. Each run writes into
``build/block/obm_lv/`` or ``build/block/obm_hv/``, which it first empties.

.. list-table::
   :header-rows: 1

   * - Step
     - Command
     - Writes
   * - Platform
     - ``block/platform.py block/obm_hv.toml``
     - ``platform.tcl``, the site, LEF and Liberty files, cells and tracks
   * - Place and route
     - ``openroad block/route.tcl``
     - ``idcap.odb``, ``idcap.def``, ``idcap.spef``, ``route.log``
   * - GDS
     - ``python -m obmove.block.gds``
     - ``idcap.gds``
   * - Instance and wiring check
     - ``python -m obmove.block.instances``
     - ``routed.v``
   * - Static timing
     - ``python -m obmove.block.timing``
     - ``timing.txt``, ``timing_CORNER.log``

A step that fails stops the run with a line that holds ``FAILED`` and names
its cause or its log, and make removes ``idcap.gds``, so that ``signoff`` never judges a
stale block.

The block flow file of each library, ``block/obm_lv.toml`` and
``block/obm_hv.toml``, names the row template, the netlist, the Liberty used
for placement, the LEF files, the cells' GDS, the tap, the end cell, the fill
cells and the core utilisation. The PDK's sky130hd technology LEF,
``sky130_fd_sc_hd__nom.tlef``, gives the routing layers of both libraries, and
sky130hd's RC rules of the flow, ``platforms/sky130hd/rcx_patterns.rules``,
give the parasitics, since both rows use the same metal stack.


Place and route
---------------

``block/route.tcl`` runs the standard steps of OpenROAD without the resizer
and without clock-tree synthesis, so it adds no cell but taps, end cells and
fill, and changes none. OpenROAD-flow-scripts is not used, because its port
buffering and clock-tree synthesis need a buffer cell, which neither library
has yet.

1. It reads the technology LEF, the cells' LEF and the tt Liberty, links the
   netlist and reads ``block/idcap.sdc``.
2. It makes a square floorplan at 40 % utilisation with a 4 um margin, lays
   the tracks of the row template and places the pins on met2 and met3.
3. It places a tap every 14 um in each row, in a checkerboard, and on
   ``obm_hv`` an end cell at both ends of each row.
4. It builds the power grid. The cells' met1 rails become 0.48 um met1
   followpins, with sky130hd's met4 and met5 straps above, and VPWR and VGND
   are the met5 straps.
5. It places the cells and fills every gap with fill_2 and fill_1.
6. It routes the signals on met1 to met4 and stops when the router reports a
   violation.
7. It extracts the parasitics and writes the database, the DEF and the SPEF.

The tracks come from the row template, so that every pin column has a
vertical track. ``block/platform.py`` writes them, and
``tests/test_block_flow.py`` fails when a written figure differs from the
template.

.. list-table::
   :header-rows: 1

   * - Layer
     - Direction of the cell's use
     - obm_lv, from lv272
     - obm_hv, from hv407
   * - li1 and met2
     - vertical, x offset and pitch
     - 0.23 and 0.46 um
     - 0.24 and 0.48 um
   * - li1 and met1
     - horizontal, y offset and pitch
     - 0.17 and 0.34 um
     - 0.185 and 0.37 um
   * - met3, met4, met5
     - both
     - sky130hd's
     - sky130hd's

The obm_lv tracks equal those of sky130hd's ``make_tracks.tcl``, which the
test also holds.


End cells and fill
------------------

The hv407 n-well ends at the cell sides. A cell at the end of a row whose
p-diffusion lies at the 0.15 um keep-out then has 0.15 um of n-well beside
it, where hvdifftap.17 asks 0.33 um. Each obm_hv row therefore begins and
ends with an end cell that has no diffusion and carries the n-well past the
side.

The end cell is fill_2 rather than fill_1 as the plan named it. OpenROAD's
``tapcell`` can place a tap against the end cell, and the tap had no HVNTM
when the end cell was chosen, so a fill_1 there would have left an HVNTM
island 0.48 um wide, where hvntm.1 asks 0.7 um (``doc/design_review.rst``,
case B12). fill_2 is 0.96 um wide. The tap now carries the HVNTM band
(``doc/templates.rst``), which removes that reason. The block keeps fill_2
until a run with fill_1 end cells has passed the routed check.

obm_lv rows need no end cell, because the lv272 n-well reaches 0.19 um past
the cell sides.


Checks of the block
-------------------

The instance and wiring check reads the netlist of the routed database that
``[routed]`` of the sign-off configuration names, through OpenROAD's
``write_verilog``, and compares it with ``block/obm_LIB/idcap.v`` both ways,
each read by Yosys.

.. list-table::
   :header-rows: 1

   * - Difference
     - Message contains
   * - An instance of the netlist is not in the block
     - ``missing:`` and the instance
   * - An instance has another cell in the block
     - ``changed:`` and both cells
   * - The block has an instance that the netlist does not, of a cell other
       than the tap, the end cell and the fill cells
     - ``added:`` and the instance
   * - A port is in one and not the other, the block's VPWR and VGND aside
     - ``port:`` and the port
   * - A net joins other pins or ports in the block than in the netlist
     - ``wiring:`` and the pins of each net that differs

It does not count taps. The distance from each cell to a tap is left to
``signoff``'s routed check.

The timing check runs ``block/timing.tcl`` in OpenROAD, whose OpenSTA reads
the routed database, the Liberty of one corner, ``block/idcap.sdc`` and the
block's SPEF, with the clock propagated through its routed net. It runs at
every corner of the library's sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - CLK period
     - 20 ns, 50 MHz
   * - Clock uncertainty
     - 0.2 ns
   * - Input delay of RST, output delay of Q
     - 4 ns
   * - Input transition of CLK and RST
     - 0.5 ns
   * - Load on each Q
     - 5 fF

It fails when:

- a setup or hold slack is negative;
- the worst slack of max slew or max capacitance against Liberty's limits is
  negative;
- the unconstrained endpoints that OpenSTA lists differ from the D pins of the
  capture flops that an identity bit drives;
- the report lacks a part, or holds a line it cannot read.

Q[16] is driven by a constant, which OpenSTA leaves out of both the timed and
the unconstrained endpoints.


Special cases
-------------

``tapcell`` puts taps twice as close in the first and last rows as in the
others, 13.44 um apart in the obm_hv block against 27.84 um, and 13.8 um in
the obm_lv block against 27.6 um. The gap between two such taps is 12.48 um
in obm_hv, narrower than hv tgff_1 at 14.88 um, so those rows take a tgff_1
only beyond their outer taps. At 40 % utilisation the placer found room in
both libraries. A denser floorplan can fail detailed placement, which the run
reports as a failed step (``doc/design_review.rst``, case B13).

fill_1 must never stand between two taps. The taps are 14 um apart, so no
placement puts one there.
