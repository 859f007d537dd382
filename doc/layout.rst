Layout
======

Every cell is drawn by a KLayout Python generator in ``layout/``, run as ``klayout -zz -rd sizes=... -rd out=... -r layout/CELL.py``. The generators read the sizes file only, and ``make`` runs them into ``build/gds/``.

Devices and drawn shapes
------------------------

Every transistor is an instance of the kit's ``sg13_lv_nmos`` or ``sg13_lv_pmos`` PCell (library SG13_dev, cells ``nmos`` and ``pmos``), placed by the generator with the width, length and finger count of the sizes file. No transistor is drawn from layers. A generator draws the rest itself:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Drawn by the generator
     - Use
   * - wires
     - Metal1 to Metal4 routing, rails and straps, and GatPoly between a PCell's gate and its contact
   * - vias and contacts
     - Cont, Via1 to Via3, as square cuts on the kit's sizes
   * - ties
     - substrate ties (pSD on Activ) and n-well ties (Activ in NWell), contacted to Metal1, and the NWell over PMOS rows
   * - rings
     - the closed substrate-tie ring around the sense amplifier's input pair
   * - labels
     - every port on metal in the top cell, as a pin shape and a text

A cell becomes smaller by arrangement only: the PCell parameters, the placement of the devices, contacts shared between neighbours, and where the ties go.

Widths under 0.3 um must be multiples of 10 nm, or the PCell draws a device without contacts. A device drawn in n pieces is sized on an n x 10 nm grid, so the input pair's width, drawn as two halves, is on a 20 nm grid.

Drawable sizes and slice area
-----------------------------

The bitcell and sense amplifier generators each report the sizes they draw clean through ``drawable()``, as the least and greatest size in um for every key of their section of the sizes file. ``draw`` refuses a missing key, a size outside its range and a width off the grid of its pieces with a ``GeometryError`` (``layout/common.py``), whose message names the section, the key and the range. The optimiser clips its search bounds to these ranges and takes a refused size as an infeasible trial.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Cell
     - Device
     - Width (um)
     - Length (um)
   * - bitcell
     - pull_down, pass_gate
     - 0.15 to 2.00
     - 0.13 to 0.50
   * - bitcell
     - pull_up
     - 0.15 to 1.00
     - 0.13 to 0.50
   * - sense_amp
     - input (two halves, 20 nm grid)
     - 0.30 to 24.00
     - 0.13 to 1.00
   * - sense_amp
     - tail, latch_nmos, latch_pmos, latch_tail
     - 0.15 to 16.00
     - 0.13 to 1.00
   * - sense_amp
     - intermediate, enable_pmos, buffer_pmos, inverter_pmos
     - 0.15 to 8.00
     - 0.13 to 1.00
   * - sense_amp
     - reset, enable_nmos, buffer_nmos, nand_nmos, nand_pmos, inverter_nmos
     - 0.15 to 4.00
     - 0.13 to 1.00

Each range is the box in which signoff's DRC and LVS found the cells clean, at every corner of the box and at random points inside it. Sizes past the box were not checked, so the generators refuse them.

The bitcell's outline follows its devices. The rows stack upwards from the pass gates, so a longer pass gate, a wider pull-down and a wider pull-up heighten the cell, while a longer pull-down or pull-up widens it. The pass gate is held 0.07 um from the pull-down's gate and grows towards the cell edge. Once its active would come within 0.105 um of the edge (half of Act.b), the whole half cell moves inwards and the cell widens by twice that distance. The pull-up implant reaches the middle of the cell, and a pull-down gate longer than the pull-up's narrows to the pull-up's length above the upper cross-coupling tap. At the design sizes the cell is drawn exactly as before.

``layout/area.py`` gives the area of the 8 by 4 slice at a candidate's sizes. ``slice_area_um2(sized)`` draws the bitcell and the sense amplifier in the calling Python process with the kit's PCells, and returns the total in um2, the parts, and the names of the estimated parts. It raises the generator's ``GeometryError`` for a refused size. ``drawable_bounds()`` merges the generators' ranges as ``{(section, key): (least, greatest)}``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Area
   * - bitcell_array
     - 8 rows by 4 columns of the bitcell's outline, mirrored cells abutting on every edge
   * - sense_amp
     - the drawn cell's bounding box
   * - precharge
     - estimated, 5 instances (one per column and one on the data lines)
   * - column_mux
     - estimated, 4 instances
   * - write_driver
     - estimated, 1 instance

A cell without a generator is estimated as one column pitch (the bitcell's width) wide, with each device folded into fingers no wider than the pitch less 0.21 um and stacked down the column, each taking the n (l + 0.38) + 0.30 um active length of the kit's PCell with n fingers plus 0.21 um of space. The total is the sum of the parts, so the wiring between the blocks is not counted.

Own rule
--------

``make guard-ring`` runs ``layout/rules/guard_ring.py`` on the sense amplifier. It finds the gates of the cell ``sense_amp_input_pair`` and passes only if one closed substrate-tie ring encloses all of them, with contacts on every side and Metal1 over the whole ring. It prints its verdict and the largest gap it found. The kit's DRC deck runs in ``signoff run``, beside it.
