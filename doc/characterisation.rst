Characterisation
================

The stimulator's sizing code reads the small-signal figures of its unit devices from a table, ``blocks/stimulator/characterisation.toml``, instead of running ngspice itself. Each point of the table is one ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5`` finger (nf = 1) of a given ``w`` and ``l``, carrying a given drain current at a given |V_DS|. The points are listed in ``blocks/stimulator/char_points.toml``, and the table is written from them by ``make characterisation``, which runs

.. code-block:: sh

   .venv/bin/python blocks/stimulator/characterise.py [--points FILE] [-o FILE]

The table is committed and is not rebuilt by ``make``. It must be regenerated whenever a point is added or the kit changes. A full generation of the 65 points took 14 min 22 s, with its two ngspice runs at a time held to two cores. The first 29 points took 121 s and 168 s in two runs. The time grows faster than the count because every point adds 40 pairs to one circuit a corner, and ss_cold converges slowest.

Measurement
-----------

Every corner is one ngspice run of the combined model set that signoff loads, with ``set num_threads=1``, ``.option seed=1`` and ``gmin`` lowered to 1e-18 S. At the default gmin of 1e-12 S the substrate current of the low-current points is the gmin current of the drain junction.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model section
     - Temperature (C)
   * - ``tt``
     - ``tt``
     - 27
   * - ``ss_cold``
     - ``ss``
     - -20
   * - ``ff_hot``
     - ``ff``
     - 85

Each point is a separate instance with its source and body at 0 V, its drain held at |V_DS| by a source and its gate driven by a source of its own. The control block searches the gate voltage by 12 Newton steps on ln I_D, each step limited to 0.3 V, until the drain terminal carries the point's current, and a point whose current is then more than 1 part in 1e6 off is refused. Because the drain is held at ``vds`` throughout, every figure is taken at the point's current and |V_DS| together. Junctions are those of a finger with an end strip on each side, drawn as the mirror netlist draws them (``gaumira/plan.py``).

The small-signal figures are the model's own at that operating point. The substrate current is the current into the body's source, taken at ``vds`` and at ``vds`` plus and minus 10 mV with the gate voltage kept.

For ``sigma_pct`` the same run then loads a second circuit with ``.param MC_MM_SWITCH=1``, which holds 40 pairs of the device for every point, each device a separate instance with its own drain source, all at the nominal V_GS and |V_DS|. The kit's subcircuits add a ``delvto`` of A_VT / sqrt(w l mult) times ``AGAUSS(0, 1, 1)`` to every finger, with A_VT of 8.2 mV um for the nfet and 12 mV um for the pfet (the latter marked in the kit as estimated). The nominal devices are kept in a circuit of their own, so none of them draws mismatch.

The generator refuses a point in which two of its 80 pair devices carry currents within 1 part in 1e9 of each other, and one whose ratio spread is outside 0.6 to 1.6 times sqrt(2) times the current spread of a single device, as would happen if the two devices of a pair shared their draw. A run of the pair circuit with the switch left at 0 was refused by the first check. The seed and the instance order are the same at every corner, so each corner sees the same draws and its ``sigma_pct`` differs from the others only through the bias.

Points
------

A point is a ``[[point]]`` table of ``char_points.toml``.

.. list-table::
   :header-rows: 1

   * - Key
     - Unit
     - Meaning
   * - ``device``
     -
     - ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``
   * - ``w``, ``l``
     - um
     - one finger, w at least 0.42 and l at least 0.5
   * - ``current``
     - A
     - drain terminal current, above 0
   * - ``vds``
     - V
     - \|V_DS\|, above 0
   * - ``name``
     -
     - optional label

A point below the kit's least w or l, of another device, with a current or ``vds`` of 0 or less, with an unknown key, or with the same device, w, l, current and vds as an earlier point is refused.

Table
-----

The table repeats every point's keys and adds the sub-tables ``[point.tt]``, ``[point.ss_cold]`` and ``[point.ff_hot]``. Its first lines say that it is generated and must not be edited.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``vgs``
     - V
     - \|V_GS\| that sets the current at ``vds``
   * - ``vth``
     - V
     - \|V_TH\| from the model (``@m[vth]``), at the operating point
   * - ``gm``
     - S
     - channel transconductance (``@m[gm]``)
   * - ``gds``
     - S
     - channel output conductance at ``vds`` (``@m[gds]``), without the substrate current's slope
   * - ``gm_over_id``
     - 1/V
     - ``gm`` over the point's current
   * - ``isub``
     - A
     - drain-to-body current at ``vds``, nfets only
   * - ``gsub``
     - S
     - dI_sub/dV_DS from the two points 10 mV either side of ``vds``, nfets only
   * - ``cgg``
     - F
     - gate capacitance (``@m[cgg]``)
   * - ``sigma_pct``
     - %
     - sigma of the current ratio of a pair over 40 pairs, both at the same V_GS and V_DS

The pfet points carry no ``isub`` or ``gsub``, so a lookup of either raises an error rather than returning zero. At the drain, the current that the sizing code sees is the channel current plus ``isub``, and its slope is ``gds`` plus ``gsub``.

The sizing code reads the table through ``blocks/stimulator/characterisation.py``:

.. code-block:: python

   from blocks.stimulator import characterisation

   table = characterisation.load("blocks/stimulator/characterisation.toml")
   figures = table.lookup("pfet_g5v0d10v5", 20.0, 12.0, 10e-6, 2.5, "tt")

``lookup`` matches the keys to 1 part in 1e9, so a point must be asked for by the values of the points file. A missing file, a file that is not TOML, a point without a corner table or with a missing or non-numeric figure raises ``TableError`` at ``load``. A missing point or corner raises it at ``lookup``, and a missing figure when the figure is read.

Tests
-----

``tests/test_characterisation.py`` runs three points at ``tt`` through the generator and holds each kind of figure against a second method. A separate deck drives the same devices by plain sources at the table's V_GS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Second method
     - Tolerance
   * - ``vgs``
     - all three
     - drain current of the direct run
     - 1e-5
   * - ``gm``
     - all three
     - slope of the channel current over 1 mV of V_GS
     - 0.5 %
   * - ``gds``
     - both pfets
     - slope of the drain current over 1 mV of V_DS
     - 1 %
   * - ``gm_over_id``
     - all three
     - ``gm`` over the current, computed in the test
     - 1e-6
   * - ``isub``
     - nfet 10/1 at 10 uA, 4.3 V
     - body current of the direct run, and the model's ``@m[isub]``
     - 0.1 % and 5 %
   * - ``gsub``
     - nfet 10/1 at 10 uA, 4.3 V
     - slope of the body current over 2 mV of V_DS
     - 2 %
   * - ``vth``
     - pfet 4/16 at 10 uA
     - V_GS - V_TH against 2 I_D / g_m (square law)
     - 0.7 to 1.4
   * - ``cgg``
     - pfet 4/16 at 10 uA
     - Cox w l from the kit's ``toxe``
     - 0.55 to 1.0
   * - ``sigma_pct``
     - pfet 20/12 at 0.32 uA
     - (g_m / I_D) sqrt(2) A_VT / sqrt(w l), A_VT read from the kit
     - 0.7 to 1.4

The tests take about 16 s on one core.

Comparison with the plan
------------------------

Every figure in the last column was made by ``.venv/bin/python blocks/stimulator/characterise.py`` and read from the ``tt`` sub-table of the committed table.

.. list-table::
   :header-rows: 1

   * - Point
     - Figure
     - Plan
     - Table (``tt``)
   * - pfet W/L = 200, 200 uA, L = 0.5 um
     - V_SG
     - 1.06 V
     - 1.082 V
   * - pfet W/L = 200, 200 uA, L = 1 um
     - V_SG
     - 1.19 V
     - 1.201 V
   * - pfet W/L = 200, 200 uA, L = 0.5, 1 and 4 um
     - g_m
     - 1.6 to 2.0 mS
     - 2.06, 1.95 and 1.69 mS
   * - pfet W/L = 200, 200 uA, L = 0.5 um
     - g_ds
     - 46 uS
     - 44.9 uS
   * - pfet W/L = 200, 200 uA, L = 1 um
     - g_ds
     - 8.9 uS
     - 8.96 uS
   * - pfet W/L = 200, 200 uA, L = 4 um
     - g_ds
     - 3.5 uS
     - 3.45 uS
   * - pfet 4/4 um pair, 10 uA
     - sigma(I)
     - 1.3 %
     - 1.21 %
   * - pfet 64/4 um pair, 10 uA
     - sigma(I)
     - 1.0 %
     - 1.09 %
   * - pfet 4/16 um pair, 10 uA
     - sigma(I)
     - 0.25 %
     - 0.27 %
   * - nfet 10/1 um, 10 uA, V_DS = 2.1 V
     - I_sub
     - 0.12 nA
     - 0.024 nA
   * - nfet 10/1 um, 10 uA, V_DS = 2.3 V
     - I_sub
     - 0.49 nA
     - 0.12 nA
   * - nfet 10/1 um, 10 uA, V_DS = 4.3 V
     - I_sub
     - 0.63 uA
     - 0.28 uA

The operating-point figures of the W/L = 200 device agree with the plan to within 2 % in V_SG and 3 % in g_ds, and the L = 0.5 um device sits 0.06 mS above the plan's g_m range.

The mismatch figures agree to within 10 %, which is inside the sampling error of 40 pairs (about 11 %). They are not expected to match more closely, because the plan's figures came from 30 samples of the ngspice set's ``tt_mm`` section, while the table uses the combined set with its own ``delvto`` coefficient and a different draw. At 4/4 um the device is in strong inversion (g_m / I_D of 2.3 /V), and the table's figure is 1.22 times the Pelgrom estimate from g_m / I_D alone (0.99 %). An excess of this kind is expected in strong inversion, because the threshold voltage also enters the mobility's effective field (Mirror, Ratio error, Hand calculation). For the 20/12 um unit at 10 uA the table gives 0.367 %, the figure of about 0.37 % that the same section gives for a pair of these units on the models that signoff loads.

The substrate currents are 2.3 to 5 times lower than the plan's. The table's 0.12 nA appears at 2.3 V, 0.2 V above where the plan has it. A one-off run of the same decks on the ngspice set's ``tt`` section gave 0.023 nA, 0.11 nA and 0.26 uA, so the model set does not account for the difference, and its cause has not been found. The sizing code should take ``isub`` and ``gsub`` from the table and not from the plan.
