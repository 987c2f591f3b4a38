Shielded route
==============

The ``shielded_route`` primitive carries a quiet net ``Q`` along one metal layer between two shield wires on ``VSS``, on the same layer and at the same length. The shields are tied to each other by two straps on the next metal that cross over the route near its ends, so the cell's ground pin holds both. An optional digital wire ``DIG`` runs beside the upper shield, which lets a cell show its shield at work. The route has no device, and its netlist is a subcircuit with the ports alone.

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Tag
   * - Q
     - the quiet route, labelled at its left end
     - quiet
   * - VSS
     - both shields and their straps
     - supply
   * - DIG
     - the digital neighbour, only with ``digital``
     - digital

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``layer``
     - ``met1`` (straps on met2) or ``met2`` (straps on met1)
   * - ``length``
     - length of the route in um, at least 2
   * - ``w``
     - width of the route and of ``DIG`` in um
   * - ``space``
     - space from the route to each shield in um
   * - ``shield``
     - width of each shield in um, at least 0.26 so that a via fits with its enclosure (default ``w`` or 0.26)
   * - ``digital``
     - space from the upper shield to ``DIG`` in um (optional)
   * - ``nets``
     - the tag table, which must be ``Q = "quiet"``, ``VSS = "supply"`` and, with ``digital``, ``DIG = "digital"``

Sweep
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Layer
     - Length, w, space, shield (um)
     - Digital neighbour
   * - ``route_met1``
     - met1
     - 40, 0.5, 0.3, 0.3
     - none
   * - ``route_met2_dig``
     - met2
     - 100, 0.3, 0.5, 0.5
     - 0.5 um beyond the upper shield, 1.5 um from ``Q``

Both points passed drc, pex and lef in ``signoff run signoff/primitives.toml``, and the ``layout`` bench counts no unshielded run in either. signoff's lvs refuses a cell whose schematic holds no device, so ``signoff/pending`` holds the two points under a ``tool:`` row, and ``tests/test_shields.py`` compares the nets that KLayout extracts from each route with the ports of its netlist and asserts that each net is one piece.
