Differential pair
=================

The ``diffpair`` primitive is a matched pair of ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5`` devices, D1 and D2, each with its own gate and both on one source. Each device has ``k`` units of ``fingers`` fingers, every finger ``w`` by ``l``, given as ``ratio = [k, k]``. An optional tail device of ``tail`` units of the same size is placed in rows of its own, with its drain on the pair's source. Every row starts and ends with ``dummies`` dummy fingers. The layout (``gaumira/diffpair.py``) and the Hdl21 netlist (``gaumira/netlist/diffpair.py``) are both written from the placement plan of ``gaumira/plan.py``, with one kit device a finger.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Net
   * - D1, D2
     - drains of the two devices
   * - G1, G2
     - gates of D1 and D2
   * - S
     - shared source of the pair, the tail's drain, and gate and source of every dummy in the pair's rows
   * - TG
     - gate of the tail (only with a tail)
   * - TS
     - source of the tail, and gate and source of every dummy in the tail's rows (only with a tail)
   * - B
     - body, the guard ring's tap (``ptap`` for nfets, ``ntap`` in nwell for pfets)
   * - GR
     - the outer ring of a ``double`` ring, only with ``ring = "double"``

The subcircuit lists its ports in the order D1, D2, G1, G2, S, TG, TS, B.

Placement
---------

The pair is planned as a ``[k, k]`` mirror with the same pattern, fingers and dummies (Mirror, Placement), and its fingers then take G1 for device ``A`` and G2 for device ``B``. The planner's rules therefore hold unchanged: the named patterns give both devices one centroid, units are split where the counts need it, and the two devices meet only on source strips, with parting dummies where a run of an odd finger count would otherwise face a drain. The patterns are ``abba``, ``centroid2d`` (with ``rows`` where wanted) and explicit rows of ``A``, ``B`` and ``x`` such as ``"ABBA/BAAB"``. ``interdigitated`` is refused, and the message names the patterns that a diffpair takes.

The tail is one device, so its fingers need no centroid among themselves. Its ``tail`` times ``fingers`` fingers are shared as evenly as possible over as many rows as they fill, every tail row holding as many fingers as a row of the pair, so the gates of the whole array line up in columns. Within its row the tail is one run, centred, and the positions left over are dummies tied to TS. A run of an odd finger count ends on its drain S, which then faces a dummy whose other side is a TS strip. The tail rows are placed below the pair's rows. A tail of 3 units of 2 fingers under a ``"ABBA/BAAB"`` pair of 2 fingers a unit is drawn as two rows ``.TTT..`` (``.`` a dummy).

The parameters are refused, with the change that builds, when the ratio does not list two equal counts, when ``tail`` is not a whole number of 0 or more, when a mirror is given a tail other than 0, and when the ring does not suit the device. A placement that the planner cannot draw is refused as for the mirror, and the advice names only patterns that a diffpair takes. ``tests/cases/bad_params`` holds one case of each.

Layout
------

Rows, strips, tracks, trunks, tap bars, ring, well and markers are drawn as for the mirror (Mirror, Layout). The difference is in the gates. Each pair row has two gate straps above its diffusion. The poly heads of D1's fingers stop at the first strap, which lies where the mirror's single strap does, and the heads of D2's fingers reach a second strap 0.43 um higher (one met1 bar of 0.29 um and the met1 space of 0.14 um). G1's li strap passes over D2's heads without a contact, and one npc shape covers both straps, because two shapes would lie closer than the npc spacing rule. G1's met1 bar runs left to the G1 trunk at the left of the array, and G2's bar runs right to the G2 trunk, which stands between the rows and the strip trunks. No gate bar crosses a trunk, so the gates need no metal above met1, and the met2 tracks of S, D1 and D2 pass under the G2 trunk.

Both straps sit above the row because the space below it is taken. Below each row lie the dummy heads with their li ties to the source strips and the met1 stripes that run down to the net tracks. A G2 strap there would have to cross every stripe, and the dummy heads would have to move. The two straps above cost 0.43 um of row height and 0.43 um more poly on each D2 head. That poly lies off the diffusion, so the gate areas that set the matching, and that the centroid check reads, are the same for both devices.

A tail row has a single strap on TG, whose bar runs left to the TG trunk in the same column as the G1 trunk and below it. Each tail row has tracks for S and TS, and the TS trunk stands right of the D2 trunk. The dummies of a tail row are tied to its TS strips, never to S. The pins are the trunks G1, G2, S, D1, D2, TG and TS, and the ring's top side B, all labelled on met1.

The wiring is not mirrored between the two halves. The pex run given under Sweep extracted the following wiring capacitance, summed over every coupling of the net.

.. list-table::
   :header-rows: 1

   * - Cell
     - G1 (fF)
     - G2 (fF)
     - D1 (fF)
     - D2 (fF)
   * - ``diffpair_n2x2_abba``
     - 5.61
     - 5.96
     - 4.91
     - 3.82
   * - ``diffpair_p2x2_tail``
     - 13.49
     - 15.43
     - 13.91
     - 11.58
   * - ``diffpair_p3x3_parted``
     - 10.46
     - 11.37
     - 14.20
     - 9.56

G2 carries more because of its longer heads and the tracks under its trunk. D1 carries more because its trunk stands between the S and D2 trunks, while D2's has a neighbour on one side only.

Netlist
-------

Every finger is one kit device (nf = 1) with its junctions taken from the strips of its row, as in the mirror's netlist (Mirror, Netlist). Instances are named by device and count: ``M1_0`` and on for D1, ``M2_0`` for D2, ``tail_0`` for the tail and ``dummy_0`` for dummies in row order from the bottom. The generator refuses a plan in which a finger of D1, D2 or the tail has its gate on a net other than G1, G2 or TG.

Checks
------

The layout bench reads a diffpair cell as one matched group and, where there is a tail, one more. The pair's transistors are those with the gate on G1 or G2, grouped by the terminal that is not on S, and they must resolve into exactly 2 devices, each with all its gates on one net. The tail's are those on TG, grouped by the terminal that is not on TS, and must give 1 device. A dummy is a transistor with its gate on S or TS. The figures, failures and tests are described in Layout checks.

Sweep
-----

The points in ``cells/`` draw both devices with ``abba``, ``centroid2d`` and an explicit pattern, with and without a tail, with 1, 2 and 3 fingers a unit, l from 1 to 4 um and w from 2 to 5 um, the sizes of an OTA's input pair. ``tests/test_sweep.py`` asserts that the points still cover these cases, that one of them has parting dummies, and that one has an odd finger count.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Ratio
     - Tail
     - w / l (um)
     - Fingers a unit
     - Pattern
     - Dummies
     - Drawn as
     - Area (um2)
   * - ``diffpair_n2x2_abba``
     - nfet
     - [2, 2]
     - 0
     - 4 / 1
     - 2
     - abba
     - 1
     - ``ABBA``
     - 161.89
   * - ``diffpair_n2x2_double``
     - nfet
     - [2, 2]
     - 0
     - 4 / 2
     - 2
     - abba
     - 1
     - ``ABBA`` in a double ring
     - 341.60
   * - ``diffpair_n2x2_rows``
     - nfet
     - [2, 2]
     - 3
     - 2.5 / 2
     - 2
     - ``ABBA/BAAB``
     - 1
     - as written, 2 tail rows of 3 fingers
     - 476.07
   * - ``diffpair_n4x4_tail``
     - nfet
     - [4, 4]
     - 8
     - 2 / 4
     - 1
     - centroid2d
     - 1
     - ``AA/BB/BB/AA``, 4 tail rows of 2 fingers
     - 995.36
   * - ``diffpair_p2x2_tail``
     - pfet
     - [2, 2]
     - 4
     - 5 / 2
     - 3
     - centroid2d
     - 2
     - ``AB/BA`` with drains facing the end dummies, 2 tail rows of 6 fingers
     - 984.26
   * - ``diffpair_p3x3_abba``
     - pfet
     - [3, 3]
     - 0
     - 3 / 1
     - 2
     - abba
     - 1
     - ``AAABBBBBBAAA``, units split in 2
     - 182.64
   * - ``diffpair_p3x3_parted``
     - pfet
     - [3, 3]
     - 6
     - 4 / 1
     - 2
     - centroid2d
     - 1
     - ``AABBAB/BABBAA``, units split in 2, two parting dummies a row, 2 tail rows of 6 fingers
     - 570.76

The areas are those printed by ``taskset -c 0,1 signoff run signoff/primitives.toml --only drc,lvs,pex,lef,spec`` on the commit that added the primitive. In that run every point passed drc, lvs, pex and lef, and the ``layout`` bench found every pair centroid offset zero and every row, tail rows included, ending in dummies at both sides. The ring rows of the bench were open at that commit because the ring checks did not exist yet. The point ``diffpair_n2x2_double`` was added with the double ring (Mirror, Layout), which gives a diffpair the pin ``GR``. ``signoff run signoff/primitives.toml`` on the commit that added it passed drc, lvs, pex and lef on it, and its ``layout`` bench held every row, the ring rows included, on every mirror and diffpair point. The run took 26 to 34 s of wall time over three runs on 2 cores for the 6 diffpair points, the 13 mirror points and the 14 placement cases, against 24 s for the mirror points and cases alone in one run on the commit before. The 6 diffpair points alone took 6 to 8 s in a separate configuration, whose ``layout`` bench also matched the transistors of ``diffpair_p2x2_tail`` from Magic's extraction with those of the GDS. The whole configuration, ``taskset -c 0,1 signoff run signoff/primitives.toml`` with the lock and the planted fault ``mirror_off_centroid``, took 42 s on 2 cores and ended ``SIGNOFF OPEN`` with only the ring and shield rows open.
