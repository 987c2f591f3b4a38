MIM array
=========

The ``mim_array`` primitive is a set of ratioed ``cap_mim_m3_1`` capacitors built from equal units in common centroid. Capacitor k has ``ratio[k]`` units, each a capm plate ``w`` by ``l`` over one met3 bottom plate that all units share. The units form a grid chosen by the pattern, and ``dummies`` rings of dummy units surround it. The layout and the netlist are both written from the same plan (``gaumira/mim_plan.py``), with one kit device a unit, dummies included.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Net
     - Pin
   * - T1 to Tn
     - top plate of capacitor k
     - met4 strap left of the array
   * - BOT
     - the shared bottom plate, and both plates of every dummy unit
     - met3, the left margin of the plate

The top plates of the dummies are tied to BOT rather than to a pin of their own. A dummy then holds no charge and adds no capacitance to any port, the bottom plate under the dummies stays part of the one plate, and the cell has no extra pin that could be left floating. LVS sees each dummy as a device with both plates on BOT, and the schematic holds the same devices.

Placement
---------

``centroid2d`` takes the point-symmetric grids of the mirror's ``centroid2d`` (``gaumira/plan.py``), whose slots pair off under a half turn about the grid's centre, so every capacitor has the centre as its centroid. A unit cannot be split, so at most one capacitor may have an odd count of units, and that capacitor takes the centre. The grid is chosen as for a mirror: the fewest dummy units among the grids within a factor of 2 of square, or the squarest grid where none is, with each unit counted as ``w`` plus 1.68 um by ``l`` plus 1.68 um. ``rows`` fixes the number of rows. A ``[1, 4]`` array becomes ``Bxx/BAB/xxB`` inside its ring, written top first.

An explicit pattern gives the rows top first, separated by ``/``, with ``x`` for a dummy unit. Its letters must count exactly the ratio, and every capacitor must have the grid's centre as its centroid. ``interdigitated`` and ``abba`` describe rows of fingers and are refused. Each refusal names the change that builds, for example ``pattern = "centroid2d"`` or leaving ``rows`` out, and ``tests/cases/bad_params`` holds one case of each. A ratio with two odd counts is told to double every count with half the plate a unit, which keeps each capacitor's plate area, for example ``ratio = [2, 2] with w = 1.0`` for a ``[1, 1]`` array of 2 by 2 um. The longer side is halved where it stays on the grid and at least 1.0 um, and the message gives how much plate edge, and so fringe capacitance, the capacitor gains. Where neither side can be halved, the refusal says so and names no ratio.

Layout
------

Each unit is a capm rectangle, ``w`` along x and ``l`` along y. Its top contact is a band of met4 0.33 um high across the middle of the plate, on one row of via3. Magic takes met4 over the plate as coupled to the met3 below it even where the capm lies between them. In an earlier drawing of ``mim_cc`` with an unbroken plate, a met4 cover over the whole unit gave 13.3 fF of wiring capacitance from T1 to BOT in Magic's extraction, and the band gave 6.3 fF.

Columns are separated by channels and rows by gaps of 0.84 um. The bottom plate is one met3 piece that covers every unit and every gap between rows, and it is open in the channels beside each unit, so a track in a channel runs over met3 only where it crosses a gap. A channel is therefore at least 1.48 um wide, because the plate edge across an opening counts to Magic as unrelated met3, which must stand 1.34 um from the capm.

Every unit's band runs on into a channel as a stub, and a track in the channel carries it to a bus outside the plate. The routes are half-turn symmetric: the units of the upper half leave upwards by the channel on their left, those of the lower half leave downwards by the channel on their right, and a centre unit leaves upwards. In a channel the downward tracks fill the slots from the left, lowest unit first, and the upward tracks from the right, highest unit first, so no stub crosses a track that runs past it. Every channel has as many slots as the busiest one, which keeps the grid regular. Each net has a met3 bus above and one below the plate, the first net nearest, and a met4 strap left of the plate joins its two buses and carries its pin. Buses and straps of different nets stand 2 um apart, which took the coupling of T1 to T2 in the extraction of an earlier drawing of ``mim_1x4`` from 8.7 to 2.9 fF. Each dummy's band is tied by a met4 strip and one via3 in the gap above its capm to the plate.

.. list-table::
   :header-rows: 1

   * - Feature
     - Value (um)
     - Rule
   * - capm width, unit w and l
     - at least 1.0
     - capm.1
   * - capm to capm
     - 0.84
     - capm.2a
   * - met3 enclosure of capm
     - 0.14
     - capm.3
   * - via3 on capm: size, space, capm enclosure
     - 0.2, 0.2, 0.14
     - via3.1_a, via3.2, capm.4
   * - via3 beside capm (dummy ties, bus contacts)
     - 0.14 from the capm
     - capm.5
   * - unrelated met3 to capm (buses, plate edge across a channel)
     - 1.34
     - capm.11 in Magic's rules, above the deck's 1.2 from the plate (capm.2b_a)
   * - met4 band, stub, track, strap
     - 0.33 wide (via3 and 0.065 each side), 0.3 apart
     - m4.1, m4.2, m4.3
   * - met3 bus
     - 0.38 wide (via3 and 0.09 each side)
     - via3.4, via3.5
   * - plate margin
     - 0.43, room for a dummy tie above a top row unit
     - capm.5, via3.5

The rules and their sources in the kit's rule decks are listed in ``gaumira/tech.py``. Magic reads met3 under capm as the bottom plate (``mimcap``) and via3 on capm as the top contact (``mimcc``), and it extracts each capm rectangle as one ``sky130_fd_pr__cap_mim_m3_1`` with its top plate first and the rectangle's w and l, which ``tests/test_tech.py`` checks in Magic's technology file.

Netlist
-------

Each unit is one ``sky130_fd_pr__cap_mim_m3_1`` (sky130-hdl21's ``MIM_M3``) with the unit's w and l and ``mf = 1``, top plate first and BOT second. The units of capacitor k are named ``Ck_0``, ``Ck_1`` and so on, and the dummies ``dummy_0`` onwards. Netgen merges the parallel units of each capacitor for LVS and ignores ``mf``, and signoff multiplies only by ``m``, which is never set. A MIM array is extracted with parasitics ``"c"``, because Magic's resistance extraction can fail on cells without transistors.

Layout checks
-------------

The ``layout`` bench reads every MIM array of the configuration from its GDS (``doc/checks.rst``). KLayout extracts each capm over met3 as a capacitor, with via3 on capm joining the top plate and not the met3 under it. A MIM array adds no mirror, dummy-tie net or ring to the bench's four figures, and it fails the bench, which then prints no figure, unless the layout holds no transistors, every unit is ``w`` by ``l``, every bottom plate is on BOT, each top plate net holds its ratio's units, the units fill a full grid, and the outer ``dummies`` rings hold only dummies. No centroid of a MIM array is read back from the GDS. The planner's grids are centroid-exact, which ``tests/test_mim.py`` asserts for every named grid, and an explicit pattern off the centroid is refused before it is drawn.

Capacitance
-----------

signoff simulates the kit's combined model set, whose ``cap_mim_m3_1`` is an area coefficient times ``(w + dw) (l + dw)``. The bias dw stands for the plate's edge and gives 0.15 fF per um of perimeter at tt. The kit's ngspice model set writes the same capacitor with an area coefficient of 2.00 fF/um2, a perimeter coefficient of 0.19 fF/um and w and l 0.025 um short. Both are read from the kit's files by ``combined`` (at tt, ss or ff) and ``ngspice_set`` in ``gaumira/kit_models.py``, which fail when a file is missing or its formula is not the one they read. The stimulator's sizing takes its MIM unit capacitance from ``combined``, and ``benches/mim_hand.py`` prints both and compares them with Magic's extraction.

The figures below are those of the 6.9 by 6.9 um unit of ``mim_cc``. They were printed by ``python -m benches.mim_hand 6.9 6.9 --extracted build/extracted/mim_cc.spice --simulate`` in ``.venv`` (5 s) after ``signoff extract signoff/primitives.toml mim_cc``, and ``tests/test_mim_bench.py`` holds the model, the extraction (from the fixture of its device lines) and the hand figure within 5 % of one another.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worked from
     - fF
   * - model, tt
     - combined set, 2.00 fF/um2 and dw = 0.15 um
     - 99.41
   * - model, ss_cold
     - combined set with the high capacitor file, 2.23 fF/um2 and 0.245 um
     - 113.84
   * - model, ff_hot
     - combined set with the low capacitor file, 1.78 fF/um2 and 0.055 um
     - 86.10
   * - model of the ngspice set, tt
     - 2.00 fF/um2 and 0.19 fF/um on 6.875 by 6.875 um
     - 99.76
   * - hand
     - 2.0 fF/um2 x 47.61 um2 + 0.19 fF/um x 27.6 um
     - 100.46
   * - Magic's extraction
     - one device of 6.9 by 6.9 um through the tt model, and 3.34 fF of wiring from T1 to BOT
     - 102.75
   * - ngspice on the extraction
     - a 1 MHz point at tt, from T1 to BOT and to the substrate (1.16 fF of it)
     - 103.91

Sweep
-----

The points in ``cells/`` span one capacitor of about 0.1 pF to one of about 10 pF, with the ratios [1], [1, 4] and [2, 2], square and oblong units, a named and an explicit pattern, and one and two dummy rings. ``tests/test_sweep.py`` asserts the span. Capacitances are those of the tt model, and the wiring between each top plate and BOT is that of Magic's extraction through ``signoff extract signoff/primitives.toml`` of the four cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ratio
     - Unit w / l (um)
     - Pattern
     - Dummies
     - Grid with rings
     - Capacitors (fF)
     - Wiring to BOT (fF)
     - Area (um2)
   * - ``mim_cc``
     - [1]
     - 6.9 / 6.9
     - centroid2d
     - 1
     - 3 by 3
     - 99.4
     - 3.34
     - 685
   * - ``mim_1x4``
     - [1, 4]
     - 10 / 10
     - centroid2d
     - 1
     - 5 by 5, ``Bxx/BAB/xxB`` inside
     - 206.0, 824.2
     - 6.08, 18.27
     - 3804
   * - ``mim_2x2_d2``
     - [2, 2]
     - 4 / 10
     - ``AB/BA``
     - 2
     - 6 by 6
     - 168.5, 168.5
     - 11.33, 8.28
     - 2704
   * - ``mim_cb``
     - [16]
     - 17.5 / 17.5
     - centroid2d
     - 1
     - 6 by 6
     - 9969
     - 87.1
     - 13778

In the extraction the ratio of ``mim_1x4`` is 842.4 / 212.1 = 3.97, 0.7 % under 4, and 1.0 fF couples T1 to T2. The two capacitors of ``mim_2x2_d2`` come to 179.8 and 176.8 fF, 1.7 % apart, with the larger wiring on T1, whose buses and strap are the ones nearer the plate, and 4.1 fF couples them.

Every point passed drc, lvs, pex and lef in ``taskset -c 0,1 signoff run signoff/primitives.toml --only drc,lvs,pex,lef`` with the mirror sweep and the placement cases. The machine was shared and its load average stood near 6, so wall times on 2 cores spread widely: 30 to 100 s over five runs of that command, and 45 and 62 s for the same command with the four arrays left out, run in between. The four arrays alone, listed in a configuration of their own, took 4.3 to 8.8 s over four runs, which is the best figure of their cost. A whole ``signoff run signoff/primitives.toml`` took 73, 101 and 112 s and ended ``SIGNOFF OPEN``, with only the pending row ``quiet_shielded`` failing, and its ``layout`` bench read all four arrays. A unit at the capm minimum (``tests/cases/good_params/mim_at_min.toml``, 1 by 1 um, [1, 2]) passed the same checks once in a configuration of its own in 6.9 s, and CI does not run it.
