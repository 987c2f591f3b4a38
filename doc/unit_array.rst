Unit array
==========

The ``unit_array`` primitive is an array of equal current-source units of ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``, grouped into weights. Weight k has ``ratio[k]`` units of ``fingers`` fingers each, every finger ``w`` by ``l``. All units share the gate ``G`` and the source ``S``, and the drains of all units of one weight are joined into one net, so a weight is one device to LVS and to the layout checks. The units are placed in common centroid as the devices of a mirror are, and the array is closed by a border of dummies: a row of dummies below and above it, and end dummies a unit wide at both ends of every row. The layout and the Hdl21 netlist (``gaumira/netlist/unit_array.py``) are both written from the placement plan of ``gaumira/plan.py``, with one kit device a finger.

The DAC takes one array with the weights of its five bits and its reference, ``ratio = [1, 2, 4, 8, 16, 31]`` (Gaumira architecture, Current DAC).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - D1 to Dn
     - drain of weight k, joined over all its units
   * - G
     - shared gate
   * - S
     - shared source, and gate, drain and source of every dummy, the border included
   * - B
     - body, the tap of the guard ring, or of the tap strips with ``ring = "none"`` (``ptap`` for nfets, ``ntap`` in nwell for pfets)
   * - GR
     - the outer ring of a ``double`` ring, only with ``ring = "double"``

The subcircuit lists its ports in the order D1 to Dn, G, S, B, GR.

Placement
---------

The weights are planned as a mirror of as many devices with the same pattern, rows and fingers (Mirror, Placement). The named patterns therefore give every weight the same centroid, units are split where the counts need it, and weights meet only on source strips, with parting dummies where a run of an odd finger count would face a drain. Two things are added to that plan.

The end dummies of every row are made as wide as a unit. A row ends in ``fingers`` dummy fingers at both sides, or in ``dummies`` where that is more, and these ends are the dummy columns of the border. A separate dummy column beside the end dummies would only lengthen the rows. What the outermost unit of a row sees is the poly pitch and the diffusion that continue beyond it, and a unit-wide end dummy gives it both over the width of one unit, just as a neighbouring unit does for an inner one.

A row of dummies, as long as the rows of units, is added below and above the array, with gate, drain and source of every finger on ``S``. The outermost rows of units then face a row of fingers across a tap bar, as the inner rows do, so no row of units lies at the edge of the array.

The planner counts the widened end dummies when it folds a row or picks a grid, so a unit array can take a different grid from a mirror of the same ratio. The DAC's weights hold two odd counts, 1 and 31, and a half-turn symmetric grid can hold only one, so each unit is split into two slots. With 2 fingers a unit, ``unit_array_dac5`` is planned as 14 rows of 9 slots of one finger, with a parting dummy after the first and after the eighth slot of every row.

The parameters are refused as those of a mirror are. A tail is refused, and so is a placement that has no common-centroid order, with the changes of ``fingers`` or ``pattern`` that would build. The DAC's weights with 1 finger a unit of 2 um have no such order, and the refusal names ``fingers = 2 with w = 1.0``, which keeps the width of every unit. ``tests/cases/bad_params`` holds both cases (``unit_array_with_tail``, ``unit_array_odd_weights``).

Layout
------

The mirror's generator draws the array (Mirror, Layout), because the dummy rows are already rows of the plan. Every row, dummy rows included, has the same track channel below it and a tap bar between it and its neighbours, so all rows lie at one pitch. The gates of a dummy row are contacted below its diffusion and tied in li to its source strips, and every strip of the row runs down to its ``S`` track. Real gates are strapped above their row to the ``G`` trunk on the left. Every drain strip of weight k reaches the met2 track of ``Dk`` under its row and from there the ``Dk`` trunk on the right. Rings, well and markers are drawn as for the mirror, so ``ring`` takes ``ptap`` (nfets), ``ntap`` (pfets), ``double`` or ``none``. With ``none`` a tap strip lies below the lower dummy row, between every two rows and above the upper dummy row, and no ring closes round the array.

The pex run given under Sweep extracted the following wiring capacitance of ``unit_array_dac5``, summed over every coupling of the net. Of the 509.7 fF on ``G``, 370.6 fF couple to ``B``.

.. list-table::
   :header-rows: 1

   * - Net
     - G
     - S
     - D1
     - D2
     - D3
     - D4
     - D5
     - D6
   * - Wiring (fF)
     - 509.7
     - 594.1
     - 23.4
     - 25.3
     - 52.5
     - 124.7
     - 215.4
     - 234.4

Netlist
-------

Every finger is one kit device (nf = 1), the fingers of the dummy rows and of the end columns included, with its junctions taken from the strips of its row as in the mirror's netlist (Mirror, Netlist). Instances are named by weight and count (``M1_0`` and on for D1) and ``dummy_0`` and on for the dummies, in row order from the bottom, so the lower dummy row comes first. ``unit_array_dac5`` has 240 instances, 124 of them in units. The generator refuses a plan without dummy rows, a plan whose dummy rows hold anything but dummies on ``S``, and a plan with a unit's gate on a net other than ``G``.

Checks
------

The layout bench reads a unit array as one mirror on ``G`` and ``S`` with one device a weight (Layout checks). Its transistors with the gate on ``G`` are grouped by drain and must resolve into as many devices as the ratio lists. Units with private drains therefore fail the centroid check with the count message and can never pass with a vacuous offset. A dummy row is a row whose gates are all dummies, so it passes the end-dummy check.

The must-fail case is ``unit_private_drains`` in ``tests/cases/layouts``, a ``[1, 2]`` array between its dummy rows in which the two units of D2 have drains of their own (D2a and D2b). ``tests/test_checks.py`` judges it as a unit array and expects the message that it resolves into 3 devices where its ratio lists 2. Judged in a configuration, it fails the bench and no figure is printed. With the drains joined, the same case has an offset of zero and no row without end dummies. The drawn ``unit_array_p1x1x2`` with the met2 tracks of its drains cut out, which leaves every drain strip on a net of its own, resolves into 5 devices against 3 weights and fails in the same way.

Unit size of the DAC
--------------------

The DAC's reference current of 10 uA flows in the 31 units of its reference weight (Gaumira architecture, Current DAC), so a unit carries 10 uA / 31 = 0.32 uA and the LSB is one unit. The row that the unit size must hold is the DNL of at most 0.5 LSB. Its worst code is the carry from 15 to 16, where 16 units replace 15, so the step has a sigma of sqrt(31) times that of one unit's current.

The only pfet mismatch in the models that signoff loads is a threshold shift of 12 mV um divided by the square root of each finger's area (Mirror, Hand calculation). A unit of F fingers then has sigma(V_T) = 12 mV um / sqrt(F w l), and its current a sigma of g_m / I_D times sigma(V_T), an estimate that the mirror's hand calculation found about 9 % low at 10 uA. The operating points below are those of one diode-connected unit sinking 0.3226 uA, in ngspice at 27 C on the tt models of the combined set that signoff loads. Their decks were written for this page and are not kept.

.. list-table::
   :header-rows: 1

   * - Unit
     - V_SG (V)
     - V_SG - V_T (V)
     - g_m / I_D (1/V)
     - sigma(V_T) (mV)
     - sigma(I) (%)
     - sigma of the carry (LSB)
   * - 2 fingers of 2 / 4 um
     - 1.097
     - 0.129
     - 12.71
     - 3.00
     - 3.81
     - 0.212
   * - 2 fingers of 2 / 8 um
     - 1.170
     - 0.196
     - 9.44
     - 2.12
     - 2.00
     - 0.111
   * - 2 fingers of 2 / 16 um
     - 1.258
     - 0.284
     - 6.77
     - 1.50
     - 1.01
     - 0.056

``unit_array_dac5`` takes 2 fingers of 2 / 8 um. The carry then has a 3 sigma DNL of 0.33 LSB, or 0.36 LSB with the 9 % added, inside the 0.5 LSB row. Units of 2 / 4 um would reach 0.64 LSB at 3 sigma and miss it. Units of 2 / 16 um halve the sigma again for twice the gate area, a margin the row does not ask for. None of these figures was simulated under mismatch, which waits for the DAC's linearity bench.

The array has a ``double`` ring, because the DAC's code lines and steering switches are to be placed near it, and the outer ptap ring collects what they inject into the substrate. Its ``nets`` table tags ``G`` quiet, as the unit gate line of the DAC is (Gaumira architecture, Current DAC), and ``S`` and ``B`` supply. The cell holds no digital net, so its shield count is zero.

Sweep
-----

The points in ``cells/`` draw the DAC's weights, an nfet array of four weights and two small arrays, with both devices, the patterns ``centroid2d``, ``abba`` and ``interdigitated``, 1 and 2 fingers a unit, end columns set by the unit and by ``dummies = 2``, and the rings ``ptap``, ``ntap`` and ``double``. ``tests/test_sweep.py`` asserts that they still do. ``unit_array_p1x1x2_none`` repeats ``unit_array_p1x1x2`` with ``ring = "none"``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Weights
     - w / l (um)
     - Fingers a unit
     - Pattern
     - End dummies
     - Ring
     - Drawn as
     - Area (um2)
   * - ``unit_array_dac5``
     - pfet
     - [1, 2, 4, 8, 16, 31]
     - 2 / 8
     - 2
     - centroid2d
     - 2
     - double
     - 14 rows of 9, units split in 2, two parting dummies a row
     - 16071.36
   * - ``unit_array_n1x2x4x8``
     - nfet
     - [1, 2, 4, 8]
     - 2 / 2
     - 2
     - centroid2d
     - 2
     - ptap
     - ``DCD/BDC/DAD/CDB/DCD``
     - 1306.89
   * - ``unit_array_n1x2_f1``
     - nfet
     - [1, 2]
     - 1 / 1
     - 1
     - interdigitated
     - 2, from ``dummies = 2``
     - double
     - ``BAB``, a parting dummy each side of ``A``
     - 304.74
   * - ``unit_array_p1x1x2``
     - pfet
     - [1, 1, 2]
     - 1 / 1
     - 2
     - abba
     - 2
     - ntap
     - ``ACCBBCCA``, units split in 2
     - 322.09
   * - ``unit_array_p1x1x2_none``
     - pfet
     - [1, 1, 2]
     - 1 / 1
     - 2
     - abba
     - 2
     - none
     - ``ACCBBCCA``, units split in 2
     - 322.09

Each point has its dummy rows below and above the rows listed. The areas are those printed by ``signoff run signoff/primitives.toml --only drc,lvs,pex,lef,spec`` on the commit that added the primitive. In that run every point passed drc, lvs, pex and lef (lvs matched 240 devices and 10 ports in ``unit_array_dac5``). The ``layout`` bench found every centroid offset zero, every row ending in dummies at both sides with the dummy rows counted, every ring closed and tied, and no unshielded quiet run, and every mirror and diffpair point held as before. A configuration of the four points alone, whose ``layout`` bench named ``unit_array_dac5``, also matched the transistors of Magic's extraction of it with those of the GDS. The area of ``unit_array_p1x1x2_none`` is the one printed by ``signoff run signoff/primitives.toml -j 4`` on the change that added the cells without a ring (Mirror, Sweep).

That command took 46 to 51 s of wall time over three runs on two cores that no other job used (``taskset -c 6,7``), against 42 to 49 s over three runs of the same configuration without the four points, so the points cost CI a few seconds. The four points alone took 11 s in both runs of a configuration of their own. With ``taskset -c 0,1``, on two cores that other jobs were using at the time, the same command took 106 to 150 s over three runs. The whole configuration, ``signoff run signoff/primitives.toml`` with the lock and both planted faults, took 63 and 76 s in two runs on the free pair of cores and ended ``SIGNOFF OPEN`` with only the lvs items of the two shielded routes open.
