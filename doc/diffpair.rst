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
     - body, the tap of the guard ring, or of the tap strips with ``ring = "none"`` (``ptap`` for nfets, ``ntap`` in nwell for pfets)
   * - GR
     - the outer ring of a ``double`` ring, only with ``ring = "double"``

The subcircuit lists its ports in the order D1, D2, G1, G2, S, TG, TS, B.

Placement
---------

The pair is planned as a ``[k, k]`` mirror with the same pattern, fingers and dummies (Mirror, Placement), and its fingers then take G1 for device ``A`` and G2 for device ``B``. The planner's rules therefore hold unchanged: the named patterns give both devices one centroid, units are split where the counts need it, and the two devices meet only on source strips, with parting dummies where a run of an odd finger count would otherwise face a drain. The patterns are ``abba``, ``centroid2d`` (with ``rows`` where wanted) and explicit rows of ``A``, ``B`` and ``x`` such as ``"ABBA/BAAB"``. ``interdigitated`` is refused, and the message names the patterns that a diffpair takes.

The tail is one device, so its fingers need no centroid among themselves. Its ``tail`` times ``fingers`` fingers are shared as evenly as possible over as many rows as they fill, every tail row holding as many fingers as a row of the pair, so the gates of the whole array line up in columns. Within its row the tail is one run, centred, and the positions left over are dummies tied to TS. A run of an odd finger count ends on its drain S, which then faces a dummy whose other side is a TS strip. The tail rows are placed below the pair's rows. A tail of 3 units of 2 fingers under a ``"ABBA/BAAB"`` pair of 2 fingers a unit is drawn as two rows ``.TTT..`` (``.`` a dummy).

The parameters are refused, with the change that builds, when the ratio does not list two equal counts, when ``tail`` is not a whole number of 0 or more, when a mirror is given a tail other than 0, and when the ring does not suit the device. A placement that the planner cannot draw is refused as for the mirror, with a change of ``fingers`` that keeps ``w`` times ``fingers`` (Mirror, Placement), and the advice names only patterns that a diffpair takes. ``tests/cases/bad_params`` holds one case of each.

Layout
------

Rows, strips, tracks, trunks, tap bars, ring, well and markers are drawn as for the mirror (Mirror, Layout). With ``ring = "none"`` the pair and tail rows are tied by tap strips below, between and above them, as a mirror without a ring is. The difference is in the gates. Each pair row has two gate straps above its diffusion. The poly heads of D1's fingers stop at the first strap, which lies where the mirror's single strap does, and the heads of D2's fingers reach a second strap 0.43 um higher (one met1 bar of 0.29 um and the met1 space of 0.14 um). G1's li strap passes over D2's heads without a contact, and one npc shape covers both straps, because two shapes would lie closer than the npc spacing rule. G1's met1 bar runs left to the G1 trunk at the left of the array, and G2's bar runs right to the G2 trunk, which stands between the rows and the strip trunks. No gate bar crosses a trunk, so the gates need no metal above met1, and the met2 tracks of S, D1 and D2 pass under the G2 trunk.

Both straps sit above the row because the space below it is taken. Below each row lie the dummy heads with their li ties to the source strips and the met1 stripes that run down to the net tracks. A G2 strap there would have to cross every stripe, and the dummy heads would have to move. The two straps above cost 0.43 um of row height and 0.43 um more poly on each D2 head. That poly lies off the diffusion, so the gate areas that set the matching, and that the centroid check reads, are the same for both devices.

A tail row has a single strap on TG, whose bar runs left to the TG trunk in the same column as the G1 trunk and below it. Each tail row has tracks for S and TS, and the TS trunk stands right of the D2 trunk. The dummies of a tail row are tied to its TS strips, never to S. The pins are the trunks G1, G2, S, D1, D2, TG and TS, and the top side B of the ring, all labelled on met1.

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

The points in ``cells/`` draw both devices with ``abba``, ``centroid2d`` and an explicit pattern, with and without a tail, with 1, 2 and 3 fingers a unit, l from 1 to 4 um and w from 2 to 5 um, the sizes of an OTA's input pair. ``diffpair_n2x2_none`` is drawn with ``ring = "none"``. ``tests/test_sweep.py`` asserts that the points still cover these cases, that one of them has parting dummies, and that one has an odd finger count.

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
   * - ``diffpair_n2x2_none``
     - nfet
     - [2, 2]
     - 2
     - 4 / 1
     - 2
     - abba
     - 1
     - ``ABBA`` over one tail row of 4 fingers, no ring
     - 295.68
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

The areas are those printed by ``taskset -c 0,1 signoff run signoff/primitives.toml --only drc,lvs,pex,lef,spec`` on the commit that added the primitive. In that run every point passed drc, lvs, pex and lef, and the ``layout`` bench found every pair centroid offset zero and every row, tail rows included, ending in dummies at both sides. The ring rows of the bench were open at that commit because the ring checks did not exist yet. The point ``diffpair_n2x2_double`` was added with the double ring (Mirror, Layout), which gives a diffpair the pin ``GR``. ``signoff run signoff/primitives.toml`` on the commit that added it passed drc, lvs, pex and lef on it, and its ``layout`` bench held every row, the ring rows included, on every mirror and diffpair point. The run took 26 to 34 s of wall time over three runs on 2 cores for the 6 diffpair points, the 13 mirror points and the 14 placement cases, against 24 s for the mirror points and cases alone in one run on the commit before. The 6 diffpair points alone took 6 to 8 s in a separate configuration, whose ``layout`` bench also matched the transistors of ``diffpair_p2x2_tail`` from Magic's extraction with those of the GDS. The whole configuration, ``taskset -c 0,1 signoff run signoff/primitives.toml`` with the lock and the planted fault ``mirror_off_centroid``, took 42 s on 2 cores and ended ``SIGNOFF OPEN`` with only the ring and shield rows open. The area of ``diffpair_n2x2_none`` is the one printed by ``signoff run signoff/primitives.toml -j 4`` on the change that added the cells without a ring (Mirror, Sweep).

Offset
------

The ``diffpair`` testbench (``benches/diffpair.sp``) measures the input offset of ``diffpair_n2x2_abba`` and ``diffpair_p3x3_abba`` in one operating point. Each pair takes 20 uA from an ideal tail source, sunk from S to VSS for the nfet and sourced from VDD into S for the pfet, so each side carries 10 uA. B is at VSS for the nfet and at VDD (5 V) for the pfet. G1 is at a common mode of 2.5 V, and 0 V sources hold both drains at the same 2.5 V and sense their currents. A behavioural source drives G2 from the difference of the two drain currents with a gain of 1e8 V/A. The loop gain is then about 1e4, so the offset read is within 0.01 % of the one at equal currents. The sources and the servo are ideal elements of the testbench and never of the cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``offset_n_mv``
     - V(G1) - V(G2) of ``diffpair_n2x2_abba`` at equal drain currents
   * - ``offset_p_mv``
     - V(G1) - V(G2) of ``diffpair_p3x3_abba`` at equal drain currents

The OTA's bias follows I_DAC (Gaumira architecture, Output stage, Loops), which is 10 uA at the operating point, so each side of the bench carries one I_DAC. There the nfet pair runs at g_m / I_D of 16 /V and the pfet pair at 11.9 /V, in moderate inversion, where an input pair gets a high g_m for its current from a small gate. Holding the drains at the common mode keeps every device in saturation whatever threshold it draws, with V_DS near V_GS (1.2 to 1.4 V), well below the drain voltages at which the 5 V nfet's impact-ionisation current becomes noticeable (Gaumira architecture, Output stage, Sizing equations).

The servo's swing is bounded to 0.5 V about the common mode by a tanh. An unbounded servo settled in 2 of 300 pfet samples with G2 near 600 V, where the gate-induced drain leakage of D2's fingers stood in for their channel current. The deck ends ngspice with exit code 1 when either offset exceeds 100 mV, which voids the run, so a servo that has not balanced the currents never passes as a sample.

The stretch rows ``diffpair_offset_sigma_n`` and ``diffpair_offset_sigma_p`` hold the sigma of each figure over 40 fixed-seed samples at tt to at most 2.9 mV and 4.0 mV. The architecture counts the OTA offset in the 3-sigma accuracy of 1.2 % but gives it no share (Gaumira architecture, Output stage, Sizing equations). The offset reaches the output only as a V_SD difference between M1 and M2, which costs about 1.5 % per volt at 10 uA and 4.75 % per volt at code 1 (Gaumira architecture, Output stage, Headroom), so even 10 mV stays below 0.05 % and the budget does not bind these pairs. Each row therefore holds its pair to the matching that the kit states for the gate area, sqrt(2) A_VT / sqrt(W L) with W L the gate area of one device. The kit gives A_VT as 8.2 mV um for ``nfet_g5v0d10v5`` (from pair data of 11.6 mV um) and 12 mV um for ``pfet_g5v0d10v5`` (marked as estimated). One device of ``diffpair_n2x2_abba`` has 4 fingers of 4 by 1 um, 16 um2, which gives 11.6 mV um / 4 um = 2.9 mV. One device of ``diffpair_p3x3_abba`` has 6 fingers of 3 by 1 um, 18 um2, which gives 12 mV um x sqrt(2 / 18 um2) = 4.0 mV. ``tests/test_diffpair_bench.py`` derives both limits again from the kit's files and the cells.

Measured figures
~~~~~~~~~~~~~~~~

Every run below used the extracted netlists unless it says schematic, ``taskset -c 0,1`` (2 cores), one ngspice thread a run and seeds 1 up to the sample count. The sigma is the one that signoff prints. The mean and the worst sample (largest magnitude) were read from the sample logs of the same run. The time is the run's wall time for both pairs.

.. list-table::
   :header-rows: 1

   * - Run
     - Pair
     - Mean (mV)
     - Sigma (mV)
     - Worst (mV)
     - Time
   * - ``signoff sim signoff/primitives.toml diffpair --samples 40``
     - nfet
     - 0.153
     - 2.908
     - 7.170
     - 14 to 19 s
   * -
     - pfet
     - -0.037
     - 4.625
     - -10.654
     -
   * - the same with ``--samples 300``
     - nfet
     - 0.106
     - 3.037
     - 7.878
     - 87 to 107 s
   * -
     - pfet
     - 0.214
     - 4.274
     - 11.775
     -
   * - the same with ``--samples 300 --schematic``
     - nfet
     - -0.110
     - 2.989
     - 9.942
     - 63 s
   * -
     - pfet
     - -0.323
     - 4.187
     - 12.739
     -

The whole configuration, ``taskset -c 0,1 signoff run signoff/primitives.toml``, gave the same 40-sample figures (2.908 and 4.625 mV), noted both rows as missed stretch rows, took 131 s and ended ``SIGNOFF OPEN`` with only the lvs rows of the routes open. Without mismatch (``--samples 0 --corner tt,ss_cold,ff_hot``) the nfet offset is below 1e-9 mV at every corner. The pfet offset is 4e-5 mV at every corner. It comes from the drain junctions of the two end dummies, which lie on D1 and leak 2.5 pA each at tt.

Hand calculation
~~~~~~~~~~~~~~~~

``benches/diffpair_hand.py`` (run as ``.venv/bin/python -m benches.diffpair_hand`` from the project's root, 11 s) reads both cells and the kit's combined model set, runs one tt operating point of one side of each pair biased as in the bench (gate and drain at 2.5 V, 10 uA from the source, body at its rail), and prints the estimate. It reads the kit with the library's kit readers (``gaumira/kit_models.py``) and reuses the BSIM4 sensitivities of the mirror's hand calculation (Mirror, Ratio error, Hand calculation). The readers take the device, and the sensitivities also take V_BS. Each finger draws its own ``delvto`` of A_VT / sqrt(l w mult), so a device of N fingers has sigma(V_T) = A_VT / sqrt(N w l), and the offset sigma is sqrt(2) sigma(V_T) times (d ln I_D / d V_T) / (g_m / I_D).

.. list-table::
   :header-rows: 1

   * - Quantity at tt, one side at 10 uA
     - nfet
     - pfet
   * - abs(V_GS)
     - 1.243 V
     - 1.406 V
   * - abs(V_T)
     - 1.180 V
     - 1.261 V
   * - reverse body bias
     - 1.258 V
     - 1.094 V
   * - g_m / I_D
     - 15.98 /V
     - 11.88 /V
   * - d ln I_D / d V_T at fixed gate
     - 16.07 /V
     - 12.13 /V
   * - sigma(V_T) of a finger, of a device
     - 4.10 mV, 2.05 mV
     - 6.93 mV, 2.83 mV
   * - offset sigma, sqrt(2) sigma(V_T)
     - 2.899 mV
     - 4.000 mV
   * - offset sigma with d ln I_D / d V_T
     - 2.916 mV
     - 4.083 mV

The threshold term of the mobility (Mirror, Ratio error, Hand calculation) adds 0.09 /V for the nfet and 0.25 /V for the pfet, against 0.28 /V for the mirror's unit. Beside a g_m / I_D of 12 to 16 /V it raises the offset by only 0.6 % and 2.1 %. With a body bias the field term holds ua + uc V_BS, which the script reads from the card's bin.

The 300-sample figures lie 4.1 % (nfet) and 4.7 % (pfet) above the hand figures, about one standard error of a sigma over 300 samples (4.1 %), and the schematic's lie 2.5 % above. The 40-sample figures lie 0.3 % below and 13 % above, within 1.2 standard errors of a sigma over 40 samples (11 %). A probe of the 300 extracted decks that printed the V_T of every finger showed the offset following the difference of the two devices' mean thresholds with a correlation of 0.9995 in both pairs, and with slopes of 1.003 and 1.019, against 1.006 and 1.021 from the hand calculation. The threshold differences that these seeds drew have sigmas of 3.027 and 4.192 mV, 4.4 % and 4.8 % above the kit's 2.899 and 4.000 mV, so the difference between the bench and the hand figures lies in the draws. The probe reran each sample's deck with signoff's start-up file (``SPICE_USERINIT_DIR`` naming the run's ``spice`` folder), without which ngspice draws other values for the same seed. The probe was not kept.

Both rows miss. On the models that signoff loads the offset is the kit's pair figure for the area times 1.006 (nfet) and 1.021 (pfet), so neither limit holds on average, and a 40-sample sigma meets the nfet's only by chance. The limits stay as stated, and ``signoff/pending`` lists the rows with their best figures.
