Row templates
=============

A row template is a TOML file in ``templates/`` that states the geometry of
one standard-cell row. It is the only place where that geometry is given.
obmove reads it with ``obmove.template.load_template`` and takes every row
figure from it.

The template file is the source. This guide describes it, and it must change
with the file. Each template has a figure table in this guide. When you
change a figure, change its table in the same change. The test
``tests/test_template.py`` compares each table with its file and fails when
they differ.

All lengths are in micrometres. The x axis starts at the cell's left edge and
the y axis at its lower edge.


The lv272 row
-------------

The lv272 row, in ``templates/lv272.toml``, is the row of the PDK's
high-density cells. Its height is the height of the PDK's ``unithd`` site, and
you place cells on that site, so a cell that you draw for this row abuts the
PDK's own hd cells. The name gives the row height in hundredths of a
micrometre.

The transistors are the PDK's thin-oxide devices ``sky130_fd_pr__nfet_01v8``
and ``sky130_fd_pr__pfet_01v8_hvt`` at L = 0.15 um. They run from the supply
given by the key ``voltage``.

The PMOS is the high-threshold device because every hd cell of the PDK carries
an HVTP band across its full width (``markers.hvtp``). A cell without that band
leaves HVTP shapes of its hd neighbours in two rows that meet only at a corner,
which breaks the hvtp.1 width and hvtp.2 spacing rules. Every lv272 cell
therefore carries the band, and a standard-threshold PMOS cannot sit under it.


lv272 figures
-------------

The table contains every key of ``templates/lv272.toml``. A key is written as
``section.key``.

.. list-table::
   :header-rows: 1
   :widths: 26 14 8 52

   * - Key
     - Value
     - Unit
     - Meaning
   * - ``name``
     - ``lv272``
     -
     - Template name.
   * - ``height``
     - 2.72
     - um
     - Row height, from the VGND rail centre to the VPWR rail centre.
   * - ``voltage``
     - 1.80
     - V
     - Supply voltage of the row's devices.
   * - ``site.name``
     - ``unithd``
     -
     - PDK site that cells are placed on.
   * - ``site.width``
     - 0.46
     - um
     - Site width. Every cell is a whole number of sites wide.
   * - ``rails.metal_layer``
     - ``met1``
     -
     - Layer of the power rails.
   * - ``rails.metal_width``
     - 0.48
     - um
     - Width of each metal rail, centred on the cell edge.
   * - ``rails.li_layer``
     - ``li1``
     -
     - Layer under the metal rail.
   * - ``rails.li_width``
     - 0.17
     - um
     - Width of each li1 rail, centred on the cell edge.
   * - ``rails.contact``
     - ``mcon``
     -
     - Contact that joins the li1 rail to the metal rail.
   * - ``rails.contact_size``
     - 0.17
     - um
     - Side of each square rail contact.
   * - ``rails.contact_pitch``
     - 0.46
     - um
     - Distance between rail contacts in x.
   * - ``rails.contact_offset``
     - 0.23
     - um
     - x of the first rail contact's centre.
   * - ``tracks.horizontal_layer``
     - ``met1``
     -
     - Layer of the horizontal routing tracks.
   * - ``tracks.horizontal_count``
     - 8
     - tracks
     - Number of horizontal tracks in one row.
   * - ``tracks.horizontal_pitch``
     - 0.34
     - um
     - Distance between horizontal tracks.
   * - ``tracks.horizontal_first``
     - 0.17
     - um
     - y of the first horizontal track.
   * - ``pins.layer``
     - ``li1``
     -
     - Layer of the signal pins.
   * - ``pins.column_pitch``
     - 0.46
     - um
     - Distance between pin columns.
   * - ``pins.column_offset``
     - 0.23
     - um
     - x of the first pin column.
   * - ``nwell.bottom``
     - 1.305
     - um
     - y of the n-well's lower edge.
   * - ``nwell.top``
     - 2.91
     - um
     - y of the n-well's upper edge, above the row.
   * - ``nwell.side_overhang``
     - 0.19
     - um
     - Distance that the n-well extends past each side of the cell.
   * - ``keepout.diffusion``
     - 0.135
     - um
     - Least distance from diffusion to the left and right cell edges.
   * - ``keepout.ptap``
     - 0.135
     - um
     - Least distance from p-tap diffusion to the left and right cell edges.
   * - ``keepout.poly``
     - 0.105
     - um
     - Least distance from poly to the left and right cell edges.
   * - ``keepout.li``
     - 0.085
     - um
     - Least distance from li1 other than the rails to the left and right
       cell edges.
   * - ``bands.n_bottom``
     - 0.235
     - um
     - y of the n band's lower edge.
   * - ``bands.n_top``
     - 0.885
     - um
     - y of the n band's upper edge.
   * - ``bands.p_bottom``
     - 1.485
     - um
     - y of the p band's lower edge.
   * - ``bands.p_top``
     - 2.485
     - um
     - y of the p band's upper edge.
   * - ``implants.nsdm``
     - -0.19 to 1.015
     - um
     - y range of the NSDM band.
   * - ``implants.psdm``
     - 1.355 to 2.91
     - um
     - y range of the PSDM band.
   * - ``implants.npc``
     - 0.975 to 1.395
     - um
     - y range of the NPC band around poly contacts.
   * - ``markers.hvtp``
     - 1.25 to 2.72
     - um
     - y range of the HVTP band that every cell carries.
   * - ``taps.ptap_bottom``
     - 0.315
     - um
     - y of the lower edge of the tap cell's p-tap.
   * - ``taps.ntap_top``
     - 2.405
     - um
     - y of the upper edge of the tap cell's n-tap.
   * - ``taps.max_spacing``
     - 14.0
     - um
     - Largest distance from a tapless cell to the nearest tap cell in its
       row.


Rails
-----

Each cell carries two power rails, VGND on its lower edge and VPWR on its
upper edge. A rail is a met1 strip of width ``rails.metal_width`` over an li1
strip of width ``rails.li_width``. Both are centred on the cell edge and run
the full cell width.

An mcon of side ``rails.contact_size`` joins the two strips at
x = ``rails.contact_offset`` + k * ``rails.contact_pitch``. The contact pitch
equals the site width, so there is an mcon at every site. When cells abut, the
rails and their contacts continue without a break.

Rows alternate in orientation, so two neighbouring rows share one rail.


Pin columns and tracks
----------------------

You draw signal pins on li1, the layer in ``pins.layer``. Each pin must cover
at least one pin column, the vertical line at
x = ``pins.column_offset`` + k * ``pins.column_pitch``. The column pitch
equals the site width and the first column lies in the middle of the first
site, so each site has one column at its centre.
``Template.pin_columns(width)`` lists the columns inside a cell of that width.

The row holds ``tracks.horizontal_count`` horizontal met1 tracks. The first
lies at y = ``tracks.horizontal_first`` and the others follow at
``tracks.horizontal_pitch``. The tracks fill the row height exactly, so the
tracks of stacked rows continue at the same pitch.


Wells
-----

The n-well covers the p band. It runs from ``nwell.bottom`` to ``nwell.top``.
On lv272 it runs past the cell's upper edge, so two rows that share the VPWR
rail share one n-well.

On lv272 the n-well also extends ``nwell.side_overhang`` past each side of the
cell, as the PDK's hd cells do. A cell on its own then meets the n-well
enclosure of p-diffusion (difftap.8), even with p-diffusion at its keep-out.
The n-wells of abutting cells overlap and form one well.


Device bands
------------

NMOS diffusion lies inside the n band, from ``bands.n_bottom`` to
``bands.n_top``. PMOS diffusion lies inside the p band, from
``bands.p_bottom`` to ``bands.p_top``.

Gates run vertically, so a transistor's width is its extent in y. One finger
is therefore at most as wide as its band is high. ``Template.n_max_width`` and
``Template.p_max_width`` return these limits. Draw a wider device as several
fingers.

Both bands lie inside the row. They may touch each other but must not
overlap.


Implants
--------

The ``implants`` section gives the y range of each implant band. When a cell's
NSDM lies inside the ``implants.nsdm`` band, the export step widens it to the
full cell width, from x = 0 to the cell width W, and to the full height of the
band. It treats PSDM and NPC the same way with their bands. A region that does
not lie inside its band, such as the tap cell's, is widened in x only. The
step stops when n and p implants overlap after widening, or when an implant
reaches past a cell side. An HVNTM or HVI region inside its band is the
exception. The export step clips it to x = 0 and x = W instead, as the hv407
section below explains.

The ``markers`` section gives bands that the export step draws over the full
width of every cell, whether or not the cell has a device under them. On
lv272 this is the HVTP band that matches the PDK's hd cells. On hv407 it is
HVI, and HVNTM as well. The tap cell has no MV n-diffusion, so without the
marker it would carry no HVNTM, and a fill_1 between two taps would hold an
HVNTM island 0.48 um wide against the 0.7 um of hvntm.1. The abutment check
of ``signoff run signoff/obm_hv.toml`` placed that row once the cell widths
changed, and failed it. The KLayout deck does not space HVNTM from a p-tap
inside HVI (hvntm.6a), so the band may cross the tap's p-tap.

A cell without diffusion and tap, such as a fill cell, also gets every band of
the ``implants`` section over its full width, so that it continues the
implants of the cells on both sides across the gap that it fills.

The export step does this because Magic grows each implant only around the
cell's own diffusion. That leaves gaps between the implants of abutting cells
that break the 0.38 um nsdm.1 and psdm.1 spacing rules of the signoff DRC
deck. Rows that share a rail would leave the same gaps. On lv272 the bands
extend past the row edges, so the bands of two rows that share a rail overlap
and merge. NPC around a poly contact near a cell side breaks npc.2 beside an
hd cell, whose NPC reaches its own side, in the same way.

The NPC band keeps at least 0.09 um from the device bands, so it never covers
a gate. Place every poly contact so that its NPC, which Magic grows 0.1 um
around the contact, lies inside the band.

A template may contain only the implants ``nsdm``, ``psdm``, ``npc`` and
``hvntm``, and only the markers ``hvtp``, ``hvi`` and ``hvntm``. A band is
given once, either as an implant or as a marker. The ``nsdm``, ``psdm`` and
``npc`` bands are required. The ``hvntm`` band and the markers are optional,
and ``hvntm`` and ``hvi`` are meant for the thick-oxide row.


Keep-outs
---------

The ``keepout`` keys give the least distance from the left and right cell
edges to diffusion, p-tap, poly and li1. On lv272 each is half of the PDK's
spacing rule for that layer, difftap.3 for diffusion and tap, poly.2 for poly
and li.3 for li1. Two abutting cells therefore keep the full spacing between
their shapes. The li1 rails are exempt because they continue into the next
cell. The hv407 p-tap keep-out is larger, as the hv407 section explains.


Taps
----

The tap cell ties the substrate to VGND through a p-tap and the n-well to VPWR
through an n-tap. Its p-tap starts at ``taps.ptap_bottom`` and its n-tap ends
at ``taps.ntap_top``.

The tap cell carries PSDM over its p-tap and NSDM over its n-tap, the other
way round from a logic cell. The export step widens these two regions in x
only, to the full cell width, and keeps their own height.

A tapless cell needs a tap cell within ``taps.max_spacing`` in its row.


Checks on loading
-----------------

``load_template`` checks a template as it reads it. It stops with
``TemplateError`` and names the file, the section and the key.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Stops when
   * - Keys
     - A key or section is missing, or a key is unknown. For an unknown key
       the message suggests the closest known key.
   * - Types
     - A value has the wrong type, or an implant band is not a pair of
       numbers.
   * - Grid
     - A length is not on the 0.005 um grid.
   * - Sizes
     - The height, the voltage or a width, size, pitch, count or spacing is
       not positive.
   * - Band order
     - A device band, the n-well or an implant band does not have its bottom
       below its top.
   * - Device bands
     - The n band or p band leaves the row, or the two bands overlap.
       Touching bands are allowed.
   * - Implant names
     - An implant is not one of ``nsdm``, ``psdm``, ``npc`` and ``hvntm``, or
       a marker is not ``hvtp``, ``hvi`` or ``hvntm``.
   * - A band given twice
     - The same band is in ``[implants]`` and in ``[markers]``.

Every key of ``templates/lv272.toml`` is required but the markers, whose
section may be empty. The ``hvntm`` band is optional.

After you change a template, run the tests::

    build/venv/bin/python -m pytest -q tests/test_template.py


The hv407 row
-------------

The hv407 row, in ``templates/hv407.toml``, is the row that obmove moves cells
onto. The transistors are the PDK's thick-oxide devices
``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5`` at
L = 0.50 um. They run from the 5.00 V supply given by the key ``voltage``.

You place hv407 cells on the project's own site ``obm_hv``, 0.48 by 4.07 um,
which ``lef/obm_hv_site.lef`` defines. The name gives the row height in
hundredths of a micrometre, as for lv272.


hv407 figures
-------------

The table contains every key of ``templates/hv407.toml``. A key is written as
``section.key``.

.. list-table::
   :header-rows: 1
   :widths: 26 14 8 52

   * - Key
     - Value
     - Unit
     - Meaning
   * - ``name``
     - ``hv407``
     -
     - Template name.
   * - ``height``
     - 4.07
     - um
     - Row height, from the VGND rail centre to the VPWR rail centre.
   * - ``voltage``
     - 5.00
     - V
     - Supply voltage of the row's devices.
   * - ``site.name``
     - ``obm_hv``
     -
     - Site that cells are placed on, from ``lef/obm_hv_site.lef``.
   * - ``site.width``
     - 0.48
     - um
     - Site width. Every cell is a whole number of sites wide.
   * - ``rails.metal_layer``
     - ``met1``
     -
     - Layer of the power rails.
   * - ``rails.metal_width``
     - 0.48
     - um
     - Width of each metal rail, centred on the cell edge.
   * - ``rails.li_layer``
     - ``li1``
     -
     - Layer under the metal rail.
   * - ``rails.li_width``
     - 0.17
     - um
     - Width of each li1 rail, centred on the cell edge.
   * - ``rails.contact``
     - ``mcon``
     -
     - Contact that joins the li1 rail to the metal rail.
   * - ``rails.contact_size``
     - 0.17
     - um
     - Side of each square rail contact.
   * - ``rails.contact_pitch``
     - 0.48
     - um
     - Distance between rail contacts in x.
   * - ``rails.contact_offset``
     - 0.24
     - um
     - x of the first rail contact's centre.
   * - ``tracks.horizontal_layer``
     - ``met1``
     -
     - Layer of the horizontal routing tracks.
   * - ``tracks.horizontal_count``
     - 11
     - tracks
     - Number of horizontal tracks in one row.
   * - ``tracks.horizontal_pitch``
     - 0.37
     - um
     - Distance between horizontal tracks.
   * - ``tracks.horizontal_first``
     - 0.185
     - um
     - y of the first horizontal track.
   * - ``pins.layer``
     - ``li1``
     -
     - Layer of the signal pins.
   * - ``pins.column_pitch``
     - 0.48
     - um
     - Distance between pin columns.
   * - ``pins.column_offset``
     - 0.24
     - um
     - x of the first pin column.
   * - ``nwell.bottom``
     - 1.965
     - um
     - y of the n-well's lower edge.
   * - ``nwell.top``
     - 4.07
     - um
     - y of the n-well's upper edge, the row top.
   * - ``nwell.side_overhang``
     - 0.0
     - um
     - Distance that the n-well extends past each side of the cell.
   * - ``keepout.diffusion``
     - 0.15
     - um
     - Least distance from diffusion to the left and right cell edges.
   * - ``keepout.ptap``
     - 0.22
     - um
     - Least distance from p-tap diffusion to the left and right cell edges.
   * - ``keepout.poly``
     - 0.105
     - um
     - Least distance from poly to the left and right cell edges.
   * - ``keepout.li``
     - 0.085
     - um
     - Least distance from li1 other than the rails to the left and right
       cell edges.
   * - ``bands.n_bottom``
     - 0.535
     - um
     - y of the n band's lower edge.
   * - ``bands.n_top``
     - 1.535
     - um
     - y of the n band's upper edge.
   * - ``bands.p_bottom``
     - 2.295
     - um
     - y of the p band's lower edge.
   * - ``bands.p_top``
     - 3.695
     - um
     - y of the p band's upper edge.
   * - ``implants.nsdm``
     - 0.41 to 1.66
     - um
     - y range of the NSDM band.
   * - ``implants.psdm``
     - 2.17 to 3.82
     - um
     - y range of the PSDM band.
   * - ``implants.npc``
     - 1.63 to 2.06
     - um
     - y range of the NPC band around poly contacts.
   * - ``markers.hvi``
     - 0.0 to 4.07
     - um
     - y range of the HVI band that every cell carries.
   * - ``markers.hvntm``
     - 0.35 to 1.72
     - um
     - y range of the HVNTM band around MV n-diffusion, which every cell
       carries, the tap cell too.
   * - ``taps.ptap_bottom``
     - 0.66
     - um
     - y of the lower edge of the tap cell's p-tap.
   * - ``taps.ntap_top``
     - 3.585
     - um
     - y of the upper edge of the tap cell's n-tap.
   * - ``taps.max_spacing``
     - 14.0
     - um
     - Largest distance from a tapless cell to the nearest tap cell in its
       row.


How hv407 differs from lv272
----------------------------

Most hv407 keys play the same part as on lv272 and only their values change.
This section explains the values that differ in kind. The rule names are
those of Magic's sky130A tech file and of the KLayout signoff deck.

Well
   The n-well runs from y = 1.965 um to the row top across the full cell
   width. It has no overhang past the cell sides.

n band
   The n band starts at y = 0.535 um. Magic grows HVNTM 0.185 um around MV
   n-diffusion, so the HVNTM of this row and that of the flipped row across
   VGND keep 2 x (0.535 - 0.185) = 0.70 um apart, the hvntm.2 spacing. With
   the band at 0.385 um the gap was 0.40 um, and the abutment check of
   ``signoff run signoff/obm_hv.toml`` failed hvntm.2.

   The n band ends at y = 1.535 um. This keeps MV n-diffusion 0.43 um from the
   HV n-well, as hvdifftap.18 of the KLayout deck requires. Magic's own rule
   for that spacing is 0.34 um.

p band
   The p band starts 0.33 um inside the n-well, as diff/tap.17 requires. It
   ends 0.375 um below the row top.

p-tap
   The p-tap keeps 0.22 um from the cell sides. A neighbour's MV n-diffusion
   at its 0.15 um keep-out is then 0.37 um away, as diff/tap.15b requires. The
   top of a p-tap stays at or below y = 1.535 um, so that it keeps 0.76 um
   from MV diffusion in the n-well (diff/tap.20).

n-tap
   The retargeter keeps an n-tap 0.33 um from the cell sides, so that it
   stays inside the n-well by diff/tap.19, with a keep-out that
   ``rules/lv272_to_hv407.toml`` sets and the template does not.

HVNTM and HVI
   The export step widens HVNTM to its band and draws the HVI marker band,
   both to the cell sides. HVI, GDS layer 75/20, covers the whole cell from
   y = 0 to 4.07 um. Magic grows HVI 0.18 um around MV diffusion, so HVNTM
   and HVI reach 0.035 um and 0.03 um past a side from diffusion at its
   keep-out. The export step clips a region of either layer that lies inside
   its band to x = 0 and x = W, where the neighbour's band continues it.

HVTP
   The row has no HVTP band, because the g5v0d10v5 PMOS takes none.

NPC
   The re-stretch moves each poly contact's centre and keeps its size. The
   NPC band holds the NPC, 0.1 um around the contact, of every poly contact
   whose NPC lay inside the lv272 NPC band.

Taps
   ``taps.ptap_bottom`` and ``taps.ntap_top`` are where the re-stretch puts
   the p-tap and n-tap of the lv272 tap cell.
