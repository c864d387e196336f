Cell template
=============

Every Afkeep cell is drawn on one template of its own, taller than the kit's
nine-track rows, so that each cell can carry two closed guard rings. The
numbers below are defined once in ``afkeep/template.py``. The layout
generators, the cell router, the LEF and track writers and the pin checker read
them from there, and the table is written from the same module.

.. include:: template_numbers.rst

Rows and tracks
---------------

A row is 13 tracks of 0.42 um. The site ``AfkeepSite`` is 0.48 um wide, so
every cell width is a whole number of sites and the vertical tracks (Metal2
and Metal4) lie on the site centres. The horizontal tracks (Metal1, Metal3 and
Metal5) have offset 0, so the rails lie on the first and the last track. The
tracks are written for OpenROAD as ``make_tracks`` commands in
``lef/afkeep_tracks.tcl``, a generated view beside the LEF, with both grids on
every layer from Metal1 to Metal5.

Pins take their Via1 landings in the pin band between the Metal1 of the two gate
contact rows. Cell Metal2 keeps 0.46 um from the top and bottom edges. The kit's
power grid drops via stacks onto the rails whose Metal2 pads cover the whole
0.44 um rail width and run over 1 um, so the wide-metal spacing of 0.24 um
(rule M2.e) applies beside them.

The template was sized for the first cells. Below the NWell edge it leaves
1.10 um for an NMOS finger, and above it 1.74 um for a PMOS finger, after the
guard strips, the implant spacings to the gates and the gate contact rows have
taken their share. At twelve tracks the two fingers would lose 0.42 um between
them, and the precharge stack of ``afkeep_and2dr_1`` would need more fingers.
The reasons and the figures that decided it are kept with the cell in
:doc:`cells`.

Guard rings
-----------

Each cell carries a p+ ring around its NMOS region and an n+ ring around its
PMOS region.

* A strip of Activ lies under each rail, centred on the cell edge, with a
  contact on every site centre. Rows that share a rail draw the same cuts.
* A middle strip runs on each side of the NWell edge, 0.24 um from it. The
  middle strips carry no Metal1, so interior Metal1 may cross them.
* A bar of Activ at each cell edge joins the strip under the rail to the
  middle strip. The bar carries a column of contacts and Metal1 from the rail
  to the middle strip, so that each ring has a low-resistance path to its rail
  on both sides of the cell.

The bar's Metal1 reaches 0.25 um into the cell. A Via1 on the first or the last
vertical track would stand too close to it, so signal pins are reached only
from the inner tracks, each from at least two of them. GatPoly never crosses a
guard strip, so a gate shared by an NMOS and a PMOS device is joined through
two gate contacts and Metal1.

Tap policy
----------

Every cell ties its own NWell and substrate through its rings, so no cell
relies on a neighbour for latch-up (rule LU.b of the kit). The tap cell
``afkeep_tap_1`` is a ring filled with Activ and a third column of contacts.
It ends every row and is the cell that signoff places beside row cells. The
fill cells keep the strips, implants and NWell continuous between logic cells.
``afkeep_fill_2`` and ``afkeep_fill_4`` have their own bars. ``afkeep_fill_1``
has no room for two columns of bar contacts, so its strips are closed by the
bars of its neighbours.
