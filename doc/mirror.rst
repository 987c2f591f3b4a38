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
     - body, the tap of the guard ring, or of the tap strips with ``ring = "none"`` (``ptap`` for nfets, ``ntap`` in nwell for pfets)
   * - GR
     - the outer ring of a ``double`` ring (``ntap`` in nwell around nfets, ``ptap`` around pfets), only with ``ring = "double"``

Placement
---------

A pattern is a grid of unit slots, one letter a slot (``A`` for device 1, ``B`` for device 2, and ``x`` for a filler dummy unit). The named patterns give every device the same centroid:

- ``interdigitated`` is one row, a palindrome with the devices spread evenly over its halves.
- ``abba`` is one row, a palindrome with each device's units kept together in each half.
- ``centroid2d`` is a grid whose slots pair off under a half turn about its centre.

Where the counts do not allow an exact centroid, each unit is split into 2 (or 4) slots of fewer fingers, so that a ``[1, 1]`` mirror with 4 fingers a unit becomes ``ABBA`` with 2 fingers a slot. An explicit pattern may split units the same way, as long as its letter counts are the ratio times one whole number.

Fingers of a row share diffusion, and two devices may meet only on a source strip. A run of slots of one device with an even finger count has sources at both ends. A run with an odd finger count ends on its drain at one side, and that drain must face a dummy finger whose other side is a source, because the dummy's gate is tied in li to that source strip. The dummy can be an end dummy, a filler, or a parting dummy that the planner inserts. A parting dummy is a column of one dummy finger added at the same slot boundary in every row, and for a half-turn symmetric grid at the mirrored boundary too, so rows keep one length and every centroid stays exact. Any finger count from 1 up can therefore be drawn.

The dummy is kept in the diffusion instead of breaking it, because a break would put a diffusion edge next to the fingers beside it, which then see a different stress and edge environment from the fingers inside the row, the effect that end dummies are there to remove. A dummy's gate is tied to ``S``, so it is off whichever drain it faces. Such a dummy is a device from that drain to ``S``, and it stands in the netlist as one, since the netlist is written from the same plan.

The planner searches the orders that a named pattern allows and takes the first one in its order of preference (most spread for ``interdigitated``, device by device for ``abba``) in which every run has an even finger count, so that devices and dummies share only sources. Failing that, it takes an order in which only the runs at the row ends face the end dummies with their drains, and failing that, the order with the fewest parting dummies. A ``[4, 4]`` mirror with 5 fingers a unit of l = 0.5 um is drawn as ``AABBBBAA``, and a ``[1, 4]`` mirror with 1 finger a unit as ``BBABB`` with a parting dummy on each side of ``A``.

A one-row pattern is folded into rows when its row would be more than ten times as long as it is high (each row counted as ``w`` plus 3 um). The palindrome is cut into rows of equal length, padded with fillers at both ends and at its centre where needed, which keeps it half-turn symmetric. Among the folds that reach that limit it takes the one with the fewest added dummy fingers, then the fewest rows. Where none reaches it, it takes the fewest added dummy fingers and then the shortest rows, so the same mirror with l = 16 um becomes four rows ``AA``, ``BB``, ``BB``, ``AA``.

A ``centroid2d`` grid takes ``rows`` when it is given. Otherwise the planner looks at every row count and takes the grid with the fewest added dummy fingers (fillers and parting dummies) among those within a factor of 2 of square, or the squarest grid where none is. Where a unit has an odd finger count, units may also be placed in pairs of one device, which needs fewer parting dummies.

A placement that has no common-centroid order is refused, and the message names each change of ``fingers`` or ``pattern`` that would build, found by planning it. A change of ``fingers`` keeps the device, so it comes with the ``w`` that keeps ``w`` times ``fingers``, on the 5 nm grid and at least 0.42 um. The nearest finger count that builds is named, or both where one below and one above are equally near, so a ``[1, 1]`` mirror of 3 fingers of 1 um is told ``fingers = 2 with w = 1.5 or fingers = 4 with w = 0.75 builds``. Where no such ``w`` keeps the total exactly, the nearest count whose ``w`` keeps it within 5 nm is named with the total it gives. Where none does, the message says that no finger count keeps the width, and only patterns are offered. ``tests/cases/placements`` holds placements that must build, and ``tests/cases/bad_params`` those that must be refused.

Layout
------

Each row is a horizontal strip of diffusion crossed by vertical gates. Real gates are contacted on a poly head above the diffusion and strapped in li, and a met1 bar carries the strap to the gate trunk on the left of the array. Dummy gates are contacted on a head below the diffusion and tied in li to the source strips beside them, never to a drain strip. One npc shape covers each run of heads and reaches 0.1 um past every poly contact on all sides (licon.15 of the kit's full KLayout deck), so it runs 0.05 um past the outer gates' ends. Signoff's KLayout run does not hold that rule, so ``tests/test_layout.py`` and ``tests/test_stimulator_layout.py`` measure the enclosure on every cell with transistors and on the stimulator's source cell. Every source and drain strip has a column of contacts and a met1 stripe that runs down to the met2 track of its net under the row, and each track runs right to a met1 trunk, one trunk a net. The pins are the trunks and the top side of the ring, labelled on met1. A mirror may set ``gate_reach`` (um, on the 5 nm grid), which lifts the real gates' contacts, straps and bar that far above their usual head, with the poly run on to them and the tap above moved up by as much. The stimulator draws MEN this way, so that its gate, on a digital net, is taken out more than 3 um from the metal of its drain. The reach counts against the latch-up limit on ``w``.

A ``double`` ring adds a ring of the other tap outside the body ring, 0.76 um away from it, which is the kit's least spacing of a 5 V diffusion in nwell to a ptap. For a pfet mirror the body ring lies in the nwell of the devices and a ptap ring surrounds the well, as the plan defines the double ring. For an nfet mirror the order is the other way round, the ptap body ring inside an ntap ring in an nwell of its own, so that the body tie stays next to the devices and the tap bars can join it. The outer ring carries the pin ``GR``, and the schematic has the port with nothing on it, because the kit's extraction draws no well diode.

A tap bar lies between neighbouring rows and joins the ring on both sides, so every diffusion lies within the kit's 15 um latch-up reach of a contacted tap. The ring carries li and met1 all round. A pfet mirror sits in one nwell that encloses the ring by 0.33 um, and ``hvi`` covers the well, or the ring of an nfet mirror by the same margin. Implants enclose diffusion and tap by 0.125 um, and ``hvntm`` encloses nfet diffusion by 0.185 um. The rules and their sources in the kit's DRC decks are listed in ``gaumira/tech.py``.

With ``ring = "none"`` the sides of the ring are left out and its tap is drawn as strips: one under the first row, one between neighbouring rows in place of each tap bar, and one over the last row, each as long as the rows. The li and met1 of the ring are still drawn round the four sides, which joins every strip to the pin ``B`` on the top side, and the ntap strips of a pfet mirror lie in its nwell. No strip closes round a row, but every row keeps a contacted tap below and above it as in the ringed cell, and the cell has the same size. Magic grows the latch-up reach as a square from the centre of each tap contact, so every point of a row must lie within 15 um of the centre line of the strip below or above it. With the strip over the 20 um row of ``ringless_n2x8_w20`` moved up, ``signoff run --only drc`` reported LU.2 where the middle of the row lay 15.005 um from both strips and no violation at 14.995 um.

Netlist
-------

Every finger is one kit device (nf = 1) whose drain and source junctions are taken from the strips of its row, each with an area of strip width times ``w`` and a perimeter of the whole rectangle, gate edge included, because the kit's models use permod = 1. A strip between two gates is shared equally by the two fingers beside it, and an end strip goes whole to its finger. ``nrd`` and ``nrs`` are the 0.14 um from the gate edge to the centre of the contact column divided by ``w``, and ``sa``, ``sb`` and ``sd`` are left at zero.

Sweep
-----

The points in ``cells/`` reach the extremes of every parameter: both devices, the ratios [1, 1], [1, 4], [1, 20] and [4, 5, 1], 2 and 4 fingers a unit, w from 0.42 to 20 um, l from 0.5 to 16 um, the three named patterns, and 1 and 2 dummies. Each of these values is drawn in more than one point, and every ratio is drawn with both devices and both finger counts. A width of 20 um is not combined with a length of 16 um, which keeps every point below 10,000 um2. Units of 1 and 3 fingers are drawn by the placement cases below rather than by the sweep. The points ``mirror_n1x4_none`` and ``mirror_p1x4_none`` repeat ``mirror_n1x4_l05`` and ``mirror_p1x4_d2`` with ``ring = "none"``. ``tests/test_sweep.py`` asserts that the points still reach these values.

.. list-table::
   :header-rows: 1

   * - Cell
     - Device
     - Ratio
     - w / l (um)
     - Fingers a unit
     - Pattern
     - Dummies
     - Drawn as
   * - ``mirror_n1x1_w20``
     - nfet
     - [1, 1]
     - 20 / 0.5
     - 2
     - abba
     - 2
     - ``ABBA``, units split in 2
   * - ``mirror_n1x20_min``
     - nfet
     - [1, 20]
     - 0.42 / 0.5
     - 2
     - abba
     - 1
     - folded into 3 rows of 7
   * - ``mirror_n1x4_l05``
     - nfet
     - [1, 4]
     - 2 / 0.5
     - 2
     - interdigitated
     - 1
     - ``BBABB``
   * - ``mirror_n1x4_l16``
     - nfet
     - [1, 4]
     - 2 / 16
     - 4
     - centroid2d
     - 2
     - 5 rows of one unit, ``B/B/A/B/B``
   * - ``mirror_n1x4_none``
     - nfet
     - [1, 4]
     - 2 / 0.5
     - 2
     - interdigitated
     - 1
     - ``BBABB``, no ring
   * - ``mirror_n4x5x1``
     - nfet
     - [4, 5, 1]
     - 4 / 16
     - 4
     - centroid2d
     - 1
     - 10 rows of 2, units split in 2
   * - ``mirror_n4x5x1_abba``
     - nfet
     - [4, 5, 1]
     - 0.42 / 16
     - 2
     - abba
     - 2
     - folded into ``BBBBB/AAAAC/CAAAA/BBBBB``, units split in 2
   * - ``mirror_p1x1_l16``
     - pfet
     - [1, 1]
     - 0.42 / 16
     - 4
     - centroid2d
     - 2
     - ``A/B/B/A``, units split in 2
   * - ``mirror_p1x1_min``
     - pfet
     - [1, 1]
     - 0.42 / 0.5
     - 4
     - abba
     - 1
     - ``ABBA``, units split in 2
   * - ``mirror_p1x20``
     - pfet
     - [1, 20]
     - 10 / 12
     - 2
     - centroid2d, 7 rows
     - 1
     - 7 rows of 3
   * - ``mirror_p1x20_w20``
     - pfet
     - [1, 20]
     - 20 / 0.5
     - 4
     - interdigitated
     - 2
     - one row of 21
   * - ``mirror_p1x4_d2``
     - pfet
     - [1, 4]
     - 1 / 1
     - 2
     - interdigitated
     - 2
     - ``BBABB``
   * - ``mirror_p1x4_min``
     - pfet
     - [1, 4]
     - 0.42 / 0.5
     - 4
     - abba
     - 2
     - ``BBABB``
   * - ``mirror_p1x4_none``
     - pfet
     - [1, 4]
     - 1 / 1
     - 2
     - interdigitated
     - 2
     - ``BBABB``, no ring
   * - ``mirror_p4x5x1_w20``
     - pfet
     - [4, 5, 1]
     - 20 / 4
     - 2
     - interdigitated
     - 1
     - one row of 20, units split in 2

The run ``taskset -c 0,1 signoff run signoff/primitives.toml --only drc,lvs,pex,lef`` on 2 cores took 21 to 26 s of wall time over three runs for the 13 points and the 14 placement cases. The same checks took 14 s for the 13 points alone and 12 s for the cases alone, each listed in a configuration of its own, and 14 s for the five points of the earlier sweep with the cases.

The placement cases in ``tests/cases/placements`` are built and signed off with the sweep. Their grids, parting dummies and drains facing dummies are asserted in ``tests/test_plan.py``.

.. list-table::
   :header-rows: 1

   * - Case
     - Point
     - Drawn as
   * - ``interdigitated_4x4_f5``
     - nfet [4, 4], 5 fingers, 1 / 16, 3 dummies
     - ``AA/BB/BB/AA``, sources only
   * - ``interdigitated_4x4_f5_short``
     - the same at l = 0.5
     - ``AABBBBAA``, sources only
   * - ``odd_1x4_f1``, ``odd_1x20_f1``
     - [1, 4] and [1, 20], 1 finger
     - ``BBABB`` and its [1, 20] form, a parting dummy each side of ``A``
   * - ``abba_1x4_f3``
     - [1, 4] abba, 3 fingers
     - ``BBABB``, a parting dummy each side of ``A``
   * - ``split_1x1_f2``, ``split_1x1_f6``
     - [1, 1], 2 and 6 fingers split into odd slots
     - ``ABBA``, the end dummies facing ``D1``
   * - ``filler_parts_1x4``
     - ``BBxAxBB``, 1 finger
     - as written, a filler facing ``D1``
   * - ``filler_between_drains``
     - ``BAxAB``, 2 fingers split in 2
     - as written with two parting dummies, because one filler finger can face only one drain
   * - ``filler_pair_between_drains``
     - ``BAxxAB``, 2 fingers split in 2
     - as written, each filler finger facing one ``D1`` and tied to the source strip between them
   * - ``centroid2d_6x7``
     - [6, 7], 2 fingers, 0.42 / 16
     - 13 rows of one unit, no filler (the earlier planner drew 11 by 3 with 20 fillers)
   * - ``centroid2d_6x7_rows3``
     - the same with rows = 3
     - 3 rows of 5 with 2 fillers
   * - ``centroid2d_6x7_f1``
     - [6, 7], 1 finger, 1 / 1
     - units in pairs, 3 rows of 5 with 2 fillers and two parting dummies a row
   * - ``fold_1x20``
     - [1, 20] interdigitated, 2 fingers, 0.42 / 0.5
     - folded into 3 rows of 7
   * - ``ringless_n7x6``
     - nfet [7, 6], 7 fingers, 0.42 / 4, centroid2d, 2 dummies, no ring
     - 13 rows of one unit, ``A/A/B/B/A/B/A/B/A/B/B/A/A``, units in pairs, each drain facing an end dummy
   * - ``ringless_p6x6x3``
     - pfet [6, 6, 3], 1 finger, 0.75 / 1, abba, 3 dummies, no ring
     - ``AAABBBCCCBBBAAA``, a parting dummy between every two runs
   * - ``ringless_n2x8_w20``
     - nfet [2, 8], 7 fingers, 20 / 0.6, abba, 2 dummies, no ring
     - ``BBBBAABBBB``, sources only
   * - ``ringless_n7x8``
     - nfet [7, 8], 3 fingers, 0.5 / 0.5, centroid2d, 2 dummies, no ring
     - ``BBA/ABB/AAA/BBA/ABB``, units in pairs, each row's odd run facing an end dummy
   * - ``ringless_n8x8``
     - nfet [8, 8], 5 fingers, 1.5 / 0.6, centroid2d, 2 dummies, no ring
     - ``AABB/AABB/BBAA/BBAA``, units in pairs, sources only

Every sweep point and placement case passed drc, lvs, pex and lef in ``signoff run signoff/primitives.toml`` on the commit that widened the sweep to 13 points. The same run's ``layout`` bench reads every one of them back from its GDS and finds every centroid offset zero and every row ending in dummies at both sides (Layout checks).

The points and cases drawn with ``ring = "none"`` were added together. ``signoff run signoff/primitives.toml -j 4`` with them passed drc, lvs, pex and lef on every one, and its ``layout`` bench found on each a centroid offset of zero, every row ending in dummies and no open or untied ring. It took 43, 50 and 45 s of wall time in three runs on 4 cores that other jobs were also using, against 36 and 39 s for the configuration without them, and ended ``SIGNOFF OPEN`` with only the lvs items of the two shielded routes open.

Ratio error
-----------

The ``mirror`` testbench (``benches/mirror.sp``) measures the ratio error of ``mirror_p1x20`` biased as the stimulator uses it. ``S`` and ``B`` are at VDD (5 V), ``D1`` is tied to ``G`` and 10 uA is drawn from it, and a controlled source holds ``D2`` at the voltage of ``D1``, so both devices see the same V_SD and the figure is mismatch alone. The sources, the sense sources and the held drain are ideal elements of the testbench and never of the cell. After the first operating point the held drain is moved 1 V lower in the same sample, which gives the error caused by channel-length modulation.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``ratio_error_pct``
     - 100 (I(D2) / (20 I(D1)) - 1) with equal V_SD
   * - ``systematic_error_1v_pct``
     - the ratio error with D2 at 1 V more of V_SD, less ``ratio_error_pct``

The stretch row ``mirror_ratio_sigma`` holds the sigma of ``ratio_error_pct`` over 40 fixed-seed samples at tt to at most 0.1884 %. The limit reads the architecture's 0.26 % for 20/12 um units at 10 uA (Gaumira architecture, Output stage, Sizing equations) as the sigma of a unit pair. One unit is then 0.26 % / sqrt(2), and M2's 20 units add a twentieth of its variance, which gives 0.26 % / sqrt(2) times sqrt(1 + 1/20).

Measured figures
~~~~~~~~~~~~~~~~

Every run below used the extracted netlist unless it says schematic, 3 cores and one ngspice thread a run, and seeds 1 up to the sample count.

.. list-table::
   :header-rows: 1

   * - Run
     - Mean (%)
     - Sigma (%)
     - Worst (%)
     - Time
   * - ``signoff sim signoff/primitives.toml mirror --samples 40``
     - 0.024
     - 0.250
     - 0.590
     - 5.4 s
   * - the same with ``--samples 300``
     - 0.015
     - 0.272
     - -0.883
     - 31 s
   * - the same with ``--samples 300 --schematic``
     - 0.006
     - 0.278
     - -0.789
     - 51 s

The row misses its limit by a third. The schematic and the extracted netlist list their devices in a different order, so one seed gives different fingers different draws, and the two 300-sample figures differ by sampling alone. Without mismatch (``--samples 0 --corner tt,ss_cold,ff_hot``) the ratio error is below 1e-8 % at every corner, and ``systematic_error_1v_pct`` is 0.92 % at tt, 1.01 % at ss_cold and 0.84 % at ff_hot. The tt figure agrees with g_ds / I_D of 0.94 % per volt from the operating point below. Over the 40 samples ``systematic_error_1v_pct`` has a sigma of 0.0012 %.

Hand calculation
~~~~~~~~~~~~~~~~

``benches/mirror_hand.py`` (run as ``.venv/bin/python -m benches.mirror_hand`` from the project's root, 4.5 s) reads the cell's parameters and the kit's model files, runs one tt operating point of a unit in ngspice, and prints the estimate. The model files are read by the library's kit readers in ``gaumira/kit_models.py``, and the script keeps only the hand calculation. ``tests/test_mirror_bench.py`` checks the estimate on small points with closed-form answers, and it and ``tests/test_kit_models.py`` check the readers on missing and garbled kit files.

signoff loads the kit's combined model set (``libs.tech/combined``). There the only mismatch of ``pfet_g5v0d10v5`` is an instance ``delvto`` of ``sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5`` (12 mV um, marked in the kit as estimated) divided by sqrt(l w mult). The oxide mismatch line of the same subcircuit is commented out, so sigma(beta)/beta is zero. Each finger is its own instance with its own draw, so a unit of two fingers has sigma(V_T) = 12 mV um / sqrt(2 x 10 um x 12 um) = 0.775 mV, which is the 1/sqrt(W L) law on the unit's whole gate area.

.. list-table::
   :header-rows: 1

   * - Quantity at tt, one unit at 10 uA
     - Value
   * - V_SG
     - 1.622 V
   * - abs(V_T)
     - 1.015 V
   * - g_m / I_D
     - 3.06 /V
   * - d ln I_D / d V_T at fixed gate
     - 3.34 /V
   * - sigma(V_T), sigma(beta)/beta
     - 0.775 mV, 0
   * - sigma of the ratio error with g_m / I_D
     - 0.243 %
   * - sigma of the ratio error with d ln I_D / d V_T
     - 0.265 %

The usual estimate g_m / I_D x sigma(V_T) x sqrt(1 + 1/20) gives 0.243 %. It falls short because the kit's BSIM4 cards (mobmod 0) take the vertical field as (Vgsteff + 2 V_T) / toxe, so a threshold shift at a fixed gate voltage also moves the mobility, and the current changes by 2 (ua + 2 ub E) / (toxe D) = 0.28 /V more than g_m / I_D predicts. With 3.34 /V the estimate is 0.265 %, and a single unit's current has a sigma of 0.259 %. A probe of the 300 schematic decks that printed each finger's V_T showed the ratio error following the threshold difference of M1 and M2 with a correlation of 0.999999 and a slope 1.09 times g_m / I_D, which is 3.34 / 3.06. The probe was not kept.

The 300-sample figure of 0.272 % is 3 % above the hand figure, inside the 4 % standard error of a sigma taken over 300 samples, and the 40-sample figure of 0.250 % is 6 % below it, inside 11 %. The row's limit is not reachable with this unit on the models that signoff loads, and ``signoff/pending`` lists the row with its best figure.

The model set in ``libs.tech/ngspice``, which its ``tt_mm`` corner loads, describes the same device differently. Its mismatch corner file sets the vth0 slope to zero and gives the oxide a relative slope of 1.2e-2 um, voff 9 mV um and nfactor 0.02 um, each divided by sqrt(l w mult) in the bin of a 10 by 12 um finger (a few other bins take oxide slopes of 1.4e-2 to 2.3e-2 um). Through K1 = 0.595 and a surface potential of 0.82 V, one oxide draw moves V_T and beta together, which gives a unit sigma(V_T) of 0.418 mV and sigma(beta)/beta of 0.049 % (0.078 % from Cox, less the mobility the thicker oxide gives back). voff and nfactor shape only the subthreshold term, and the script drops them only where g_m / I_D is at most 7 /V. That set would give 0.193 % for the ratio and 0.27 % for a pair of units. It was computed from the same operating point and was not simulated. The architecture's figures were taken on the tt_mm models of that set, so its 0.26 % for a pair at 20/12 um (Gaumira architecture, Output stage, Sizing equations) is the pair figure of that set. On the models that signoff loads a pair of these units has a sigma of about 0.37 %, 1.4 times more, and the stimulator's accuracy budget must be sized from that figure.
