Cells
=====

This guide describes the cells of the source library ``obm_lv``. Each cell is
drawn by hand in Magic on the lv272 row (``doc/templates.rst``) and has a
schematic and a functional Verilog model beside its layout in ``cells/lv/``.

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
limits of the lv272 row.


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
