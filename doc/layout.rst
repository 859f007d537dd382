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

Own rule
--------

``make guard-ring`` runs ``layout/rules/guard_ring.py`` on the sense amplifier. It finds the gates of the cell ``sense_amp_input_pair`` and passes only if one closed substrate-tie ring encloses all of them, with contacts on every side and Metal1 over the whole ring. It prints its verdict and the largest gap it found. The kit's DRC deck runs in ``signoff run``, beside it.
