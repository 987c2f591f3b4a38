Mirror
======

The ``mirror`` primitive is a ratioed current mirror of ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5`` devices that share one gate and one source. Device k has ``ratio[k]`` units of ``fingers`` fingers each, every finger ``w`` by ``l``. The units are placed in rows by the pattern, and every row starts and ends with ``dummies`` dummy fingers. The layout and the netlist are both written from the same placement plan (``gaumira/plan.py``), with one kit device a finger in the netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - D1 to Dn
     - drain of device k
   * - G
     - shared gate
   * - S
     - shared source, and gate, drain and source of every dummy
   * - B
     - body, the guard ring's tap (``ptap`` for nfets, ``ntap`` in nwell for pfets)

Placement
---------

A pattern is a grid of unit slots, one letter a slot (``A`` for device 1, ``B`` for device 2, and ``x`` for a filler dummy unit). The named patterns give every device the same centroid:

- ``interdigitated`` is one row, a palindrome with the devices spread evenly over its halves.
- ``abba`` is one row, a palindrome with each device's units kept together in each half.
- ``centroid2d`` is a grid whose slots pair off under a half turn about its centre. The number of rows follows ``rows``, or is chosen to make the array roughly square.

Where the counts do not allow an exact centroid, each unit is split into 2 (or 4) slots of fewer fingers, so that a ``[1, 1]`` mirror with 4 fingers a unit becomes ``ABBA`` with 2 fingers a slot. An explicit pattern may split units the same way, as long as its letter counts are the ratio times one whole number.

Fingers of a row share diffusion. A slot with an even finger count has its sources outside, so neighbouring slots share only a source strip. A slot with an odd finger count ends on its drain, and the next slot must then be a unit of the same device, turned round. Any placement that would put two different nets on one strip, or end a row on a drain, is refused with the row and slot that would join them (design review of the plan, finding 7).

Layout
------

Each row is a horizontal strip of diffusion crossed by vertical gates. Real gates are contacted on a poly head above the diffusion and strapped in li, and a met1 bar carries the strap to the gate trunk on the left of the array. Dummy gates are contacted on a head below the diffusion and tied in li to the source strips beside them. Every source and drain strip has a column of contacts and a met1 stripe that runs down to the met2 track of its net under the row, and each track runs right to a met1 trunk, one trunk a net. The pins are the trunks and the ring's top side, labelled on met1.

A tap bar lies between neighbouring rows and joins the ring on both sides, so every diffusion lies within the kit's 15 um latch-up reach of a contacted tap. The ring carries li and met1 all round. A pfet mirror sits in one nwell that encloses the ring by 0.33 um, and ``hvi`` covers the well, or the ring of an nfet mirror by the same margin. Implants enclose diffusion and tap by 0.125 um, and ``hvntm`` encloses nfet diffusion by 0.185 um. The rules and their sources in the kit's DRC decks are listed in ``gaumira/tech.py``.

Netlist
-------

Every finger is one kit device (nf = 1) whose drain and source junctions are taken from the strips of its row, each with an area of strip width times ``w`` and a perimeter of the whole rectangle, gate edge included, because the kit's models use permod = 1. A strip between two gates is shared equally by the two fingers beside it, and an end strip goes whole to its finger. ``nrd`` and ``nrs`` are the 0.14 um from the gate edge to the centre of the contact column divided by ``w``, and ``sa``, ``sb`` and ``sd`` are left at zero.

Sweep
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Ratio
     - w / l (um)
     - Fingers a unit
     - Pattern
     - Dummies
   * - ``mirror_p1x20``
     - pfet
     - [1, 20]
     - 10 / 12
     - 2
     - centroid2d, 7 rows
     - 1
   * - ``mirror_p1x1_min``
     - pfet
     - [1, 1]
     - 0.42 / 0.5
     - 4
     - abba
     - 1
   * - ``mirror_n4x5x1``
     - nfet
     - [4, 5, 1]
     - 4 / 16
     - 4
     - centroid2d
     - 1
   * - ``mirror_n1x4_l05``
     - nfet
     - [1, 4]
     - 2 / 0.5
     - 2
     - interdigitated
     - 1
   * - ``mirror_p1x4_d2``
     - pfet
     - [1, 4]
     - 1 / 1
     - 2
     - interdigitated
     - 2

Each point passes drc, lvs, pex and lef in ``signoff run signoff/primitives.toml``. The centroid and end-dummy checks that read these rows back from the GDS are not built yet, and ``signoff/pending`` lists them.
