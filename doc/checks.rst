Layout checks
=============

The layout checks read a cell's GDS and its labels, never the plan that drew it, so a fault in the generator is seen as it lands in the layout. They run in ``.venv`` as ``python -m gaumira.checks.layout signoff/NAME.toml``, which judges the cells of the configuration and prints five figures.

.. list-table::
   :header-rows: 1

   * - Option
     - Meaning
     - Default
   * - ``--folders``
     - folders searched in order for the parameter file ``NAME.toml`` of each cell
     - ``cells`` and ``tests/cases/placements``
   * - ``--cells``
     - cells of the configuration to judge, each of which must be listed there
     - every cell of the configuration
   * - ``--netlist``
     - extracted netlist whose subcircuits of the judged cells must hold the same devices as the GDS
     - none

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Locked limit
   * - ``centroid_offset_um``
     - largest x or y distance between the gate-area centroids of the devices of one mirror, over every mirror of every cell
     - at most 0.005 um
   * - ``rows_without_end_dummies``
     - rows whose first or last finger is not a dummy, summed over every cell
     - 0
   * - ``ring_gaps``
     - guard rings whose tap does not close around every gate of the cell, summed over every cell
     - 0
   * - ``rings_untied``
     - guard rings whose tap does not reach its pin, and only it, through contacts and metal, and tap strips of a ringless cell that do not reach ``B`` alone
     - 0
   * - ``unshielded_quiet_digital_runs``
     - pairs of a quiet and a digital wire closer than 3 um on one or adjacent metals with no grounded wire between them
     - 0

Devices
-------

Transistors come from KLayout's netlist extraction of the layout, flattened into its top cell. Diffusion under ``nsdm`` or ``psdm`` gives an nfet or a pfet wherever poly crosses it, and every gate region is one device, so a finger is a device and nothing is merged. Nets are joined through licon, li, mcon and met1 to met4 with their vias, and a net takes the name of the labels on it (texts on the ``.label`` layers of li to met4). A net with no label has a name of the form ``$12``.

The cell's parameter file says which mirrors the cell must hold. A ``mirror`` cell holds one, whose devices share the gate net ``G`` and the source net ``S``, one device an entry of ``ratio``. A ``unit_array`` cell holds one in the same way, one device a weight. The mirror's transistors with the gate on ``G`` are grouped by the terminal that is not on ``S``, and that terminal's net is the device's drain. The check fails, and prints no figure, when the mirror resolves into a different number of devices than the ratio lists, for example when the units of one device have private drains.

A ``diffpair`` cell holds a group whose two devices have gates of their own. Its transistors with the gate on ``G1`` or ``G2`` are grouped by the terminal that is not on ``S`` and must give 2 devices. The check also fails when one device has gates on both nets, which means that the gates are crossed. With a tail the cell holds a second group, the transistors on ``TG`` grouped by the terminal that is not on ``TS``, which must give 1 device and so always has an offset of zero. The cell's offset is the larger of its groups'.

Centroid
--------

The centroid of a device is the centroid of the area of all its gate polygons, computed exactly from the polygons in nm. Rows of different widths therefore weigh by their gate area, not by their finger count. The offset of a mirror is the larger of the spans of its device centroids in x and in y.

End dummies
-----------

A row is one merged polygon of diffusion that holds gates. Its gates are ordered along x when all of them overlap in y, and along y when all of them overlap in x. A diffusion whose gates satisfy neither is not a row, and it counts as a row without end dummies. A dummy is a transistor whose gate is on the source net ``S``, or in a diffpair with a tail on ``S`` or ``TS``. A row counts when its first or its last gate is not a dummy. The dummy rows of a unit array hold dummies only, so they never count.

Rings
-----

The cell's parameters give the rings that it must have. ``ptap`` and ``ntap`` are one ring on the pin ``B``, and ``double`` adds the ring of the other tap on the pin ``GR``. A ring's tap is a merged polygon of tap under ``psdm`` (ptap) or ``nsdm`` (ntap). The net that reaches a piece of tap is found from KLayout's extraction, which joins tap to li through licon and on up through the metals.

Each ring is first matched to a piece of tap of its kind whose only net is the ring's pin. A ring that has no such piece is untied, and it is matched to a piece of its kind that no other ring has taken, the one that closes first and then the largest. A ring is open when it has no piece at all or when the holes of its piece do not hold every gate of the cell. A tap bar between two rows splits the ring's inside into several holes, and a cut bar joins two of them, so a cut bar leaves the ring closed.

A cell drawn with ``ring = "none"`` promises no ring but tap strips of its body kind, so its strips are never matched to a ring and add nothing to ``ring_gaps``. Every piece of that tap must instead reach ``B`` alone, and each piece that does not, or a cell with no such piece, adds one to ``rings_untied``. A strip is a piece of tap without a hole, which holds no gate, and a strip matched to a promised ring therefore leaves the ring open. The GDS of ``ringless_n7x8``, judged as if it promised a ptap ring, counts one open ring and no untied one.

Shields
-------

A net's tag comes from the ``nets`` table of the cell's parameters (``quiet``, ``digital`` or ``supply``), and every tagged net must be drawn. The grounded net is ``VSS`` when it is tagged ``supply``. For every quiet wire and every digital wire on the same metal or on the metal above or below (li to met4), the two are near when they overlap in plan view or when an edge of one lies closer than 3 um to an edge of the other. The parts of both within 3 um of each other bound the space between them, taken as their convex hull less the two wires. The pair is shielded when the metal of ``VSS`` on either of the two layers cuts that space so that no piece of it touches both wires. A digital wire straight above a quiet one leaves no space between them and is never shielded. Each pair of merged wire pieces that is near and not shielded counts as one run.

MIM arrays
----------

A ``mim_array`` cell has no transistors, so it promises no mirror, dummy-tie net or ring and adds nothing to the centroid, end-dummy and ring figures. Its own check reads the capacitors from KLayout's extraction, which takes each capm over met3 as one capacitor with its top plate on the net that reaches the capm through via3 and met4, and its bottom plate on the met3. The check fails, and every figure with it, unless the layout holds no transistors, every capacitor is ``w`` by ``l``, every bottom plate is on ``BOT``, each top plate net ``Tk`` holds ``ratio[k]`` units, the capacitors fill a full grid, and the outer ``dummies`` rings hold only units whose top plate is on ``BOT``. A MIM centroid is not checked (``doc/mim_array.rst``).

Blocks
------

A block is a cell built of primitive subcells, and its parameter file holds the following keys instead of a primitive's.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``primitive``
     - ``block``
   * - ``sizes``
     - the sizes file, a path from the project's root, each of whose ``[cell.NAME]`` tables is the parameter table of one primitive
   * - ``prefix``
     - the start of every subcell's name (``stimulator_``)
   * - ``nets``
     - tags of the block's nets, read by the shield check as a cell's ``nets`` are

The top cell places each table's primitive once as a subcell named prefix + NAME, and draws the routes between them with a label on every block net. Each such subcell is judged on its own geometry as its table's primitive, with the subcell taken as the top cell and its nets named by its own labels, exactly as a cell of that primitive would be. The block's offset is the largest of its subcells', and each of its counts is the sum of theirs. The bench prints a line for every subcell before the block's own.

Every transistor of the block must belong to a judged subcell. The block is extracted flat, and each of its transistors is matched by kind and gate box to a transistor of a subcell where that subcell is placed. A transistor that finds no match, because it is drawn in the top cell, lies in a subcell without a table or was changed by shapes of the top cell, counts as one row without end dummies. It is counted rather than refused so that the block still prints its other figures, and the limit of zero fails the block all the same. A subcell whose name does not start with the prefix and that holds no transistor, such as a via stack, is wiring and is allowed.

The shield check runs on the flat block with the tags of the block file, and only the top cell's labels name the nets there. The subcells' labels are left out because their pins (``G``, ``S``, ``D1``) recur in every subcell on different nets. A tag on a name that only a subcell uses therefore fails as a net that is not drawn. Each subcell's own shield check runs too, with its table's tags, which are normally empty.

The block fails, and prints no figure, when its file or its sizes file is missing or is not valid TOML, when the block file has an unknown key or lacks ``sizes``, ``prefix`` or ``nets``, and when the sizes file has no ``[cell]`` tables or a table that the primitive loader refuses. It also fails for a subcell whose name starts with the prefix but has no table, a table whose subcell is not placed in the top cell, a subcell placed more than once or scaled or turned off the axes, and a subcell that fails its own check.

Cross-check with Magic
----------------------

The ``layout`` bench names one cell (``mirror_p1x20`` in the primitives), and sign-off hands it that cell's extracted netlist in ``$SIGNOFF_NETLIST``. The check counts the transistors of that netlist by kind and gate net, and its MIM capacitors by top plate net, and fails unless the count equals KLayout's from the GDS. This ties the GDS that the checks read to the layout that sign-off extracted. Sign-off runs the bench once for each corner, although no corner bears on it (``no_corners``), and each run prints the same figures.

Sign-off's extraction is flat, and it gives a net the schematic's name wherever the schematic names it. The net names that Magic makes up for the other nets (``net_12_5_3_4``) cannot be reproduced from the GDS. A KLayout net that carries no label (``$12``) and a net of the netlist whose name is not a label of the layout are therefore counted together as one unlabelled net. For a block, KLayout's side is the flat block named by the top cell's labels alone, as in the shield check. A gate that moves from one labelled net to another, or between a labelled net and an unlabelled one, changes the count and fails the check. A piece ``NET__*`` of an rc extraction counts as ``NET``, and names are compared without case, because Magic writes the inner nets that the schematic names in lower case (``d1`` for the label ``D1``).

Failures
--------

A check that cannot decide fails and prints no figure, so every row of the bench fails with it. That holds for a missing, empty or unreadable GDS, a GDS whose top cell is not the cell's name or that has more than one top cell, a mirror whose layout has no transistors, a gate, source, ring or plate net that has no label, a MIM array that breaks its check, a missing parameter file, a cell without a layout, a block that cannot be judged (Blocks), a name in ``--cells`` that the configuration does not list, and a netlist that holds none of the judged cells or disagrees with the GDS. A configuration that lists a cell without a layout, such as ``stimulator`` before its layout exists, can be run with ``--cells`` naming the others.

Limits of the checks
--------------------

Pieces of metal that carry the same label but do not touch are one net to the checks, because nets are matched by name. Such an open is an LVS fault. A dummy whose gate is tied to any net other than ``S`` (or ``TS`` in a diffpair with a tail) counts as a real finger. A dummy of a diffpair's tail row tied to ``S`` instead of ``TS`` still counts as a dummy, because both nets are dummy nets of that cell, although it would be a fault in LVS. Where a mirror's drain is also its gate (a diode-connected device drawn in the cell), the device still groups by its drain, because only the terminal on ``S`` is set aside.

A block net that the top cell does not label at all, but that Magic names after the schematic, falls on both sides into the unlabelled count, so the cross-check does not see the missing label. The shield check refuses it when the net is tagged, and LVS sees the rest. A subcell that is placed inside another subcell is not found, so its table counts as unplaced.

The strips' distance to the diffusion is left to Magic's latch-up rules in drc. A strip cut from ``B`` is seen by LVS only when every strip is cut. In ``signoff run --only drc,lvs`` on copies of ``ringless_n7x8``, LVS failed when every mcon of the strips was taken out, because the port ``B`` then lacked the bodies. With only the li sides taken out, which leaves the four tap bars between the rows without a path to ``B``, drc and lvs passed, because the extraction joins the bars to ``B`` through the substrate under the two strips that are still tied, and Magic counts their contacts as taps. The strip check counts those four bars as untied.

Tests
-----

``tests/test_checks.py`` draws small layouts from ``tests/cases/layouts``, whose gates sit at known places, and the built cells of the sweep. In the hand-worked case ``hand_centroid`` the two device centroids lie at (4937.5, 5062.5) and (2083.3, 6166.7) nm, an offset of 2854.17 nm, and the check gives exactly that. In ``hand_diffpair``, a pair on ``G1`` and ``G2`` over rows of two widths with a tail row, the centroids of ``D1`` and ``D2`` lie at (2416.7, 6166.7) and (2083.3, 6166.7) nm, an offset of 333.33 nm, which the check gives with the pair's group and with the tail's group listed in either order. Moving one of two gates of a device by 10 nm gives 5 nm, which holds, and by 20 nm gives 10 nm, which fails, along x in horizontal rows and along y in vertical ones. ``shield_count`` holds quiet and digital wires on three metals, and the check finds the two runs that the file counts. A digital met1 wire 3.1 um from a quiet one is out of reach and one 2.9 um away is a run, which a grounded wire between them removes. A shield that is not tied to ``VSS``, or is not tagged, or is shorter than the run, does not shield, and a digital wire on the metal above counts while one two metals up does not. Taking the upper shield out of ``route_met2_dig`` gives one run. ``unit_private_drains`` is a unit array whose units of one weight have drains of their own, and it must fail with the count message (Unit array, Checks). In ``rings`` a ptap ring is closed and tied, an ntap ring has a 5 nm gap in one side and a second ptap ring has no contact to its pad, and the checks count one open and one untied ring, as the file states. A slit of one grid step across a side of a drawn ring opens it, in either ring of a double ring, and taking the licons off a ring's tap unties it. Every cell drawn with ``ring = "none"`` counts no open and no untied ring, and each of its strips reaches ``B`` alone. Judged as if they promised their body ring, ``ringless_n7x8``, ``ringless_p6x6x3`` and ``diffpair_n2x2_none`` count one open ring each. Cutting the strips of ``ringless_n7x8`` from ``B`` at every mcon counts six untied strips, cutting the li sides only counts the four bars between the rows, and a copy with no tap at all counts one. The planted fault ``ring_gap`` leaves the right side of every ring without tap and rebuilds ``mirror_n1x4_l05``, and ``signoff run signoff/primitives.toml --only faults`` printed one open ring against it. The planted fault ``mirror_off_centroid`` moves the single unit of ``D1`` in ``mirror_p1x20`` one unit pitch to the right, and ``signoff run signoff/primitives.toml --only faults`` printed an offset of 25.788 um against it.

``tests/test_block_checks.py`` builds a block of two primitives drawn by gaumira, an nfet mirror and a pfet differential pair turned a quarter, with its sizes and block files and top-level labels for the pins. The clean block passes, and each subcell's figures equal those of the subcell judged as a cell of its own. Moving one of the two gates of a device in either subcell by 10 nm gives 5 nm, which holds, and by 20 nm gives 10 nm, which fails, and with one subcell at 10 nm and the other at 20 nm the block gives 20 nm in either order. A transistor in the top cell or in a subcell without a table counts one row without end dummies, and a via stack as a subcell counts none. A missing or doubled instance, a subcell without a table, a garbled block or sizes file, a missing sizes file and a subcell that fails its own ring check are refused. Top-level quiet and digital met2 wires 2.9 um apart count one run, which a ``VSS`` wire between them removes and a wire of another net does not, and 3.1 um apart count none. The flat block's nets are exactly the top cell's labels, and a tag on a subcell pin is refused. The block agrees with a netlist written as sign-off writes one, and fails when a gate moves to another labelled net or to an unlabelled one. With the pair's source unlabelled, Magic's made-up name for it agrees while ``VSS`` does not.

A mirror drawn one level below its top cell is judged as if it were drawn flat. ``mim_cc`` agrees with the device lines of Magic's extraction in ``tests/fixtures``, and fails with one unit fewer.
