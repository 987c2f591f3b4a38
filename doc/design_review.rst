Design review
=============

This table lists the findings of the design review of the plan (rows 1 to 12) and three later cases from a second review of the plan (rows R1 to R3), three from a review of the revised loops (rows R4 to R6), four from a probe of the schematic at the corners (rows R7 to R10), two from a review of the block layout plan (rows R11 and R14) and two from a review of the library's landings (rows L1 and L2). Each row gives its fix and the test or run that will cover it. Figures in rows 1 to 12 are those of the short runs in the design review of the plan. Rows R1 to R3 are worked from the plan's own numbers, and rows R4 to R6 carry the figures of that review's runs on a skeleton with a behavioural OTA. A row stays open until its covering test or run exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 18 6

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Sign-off simulates the flat extracted netlist, where node B and G3 are inner nets that a deck line can reach but cannot split. A 0 V probe source built into the schematic would fail LVS, so neither phase-margin row nor the Cc fault could run.
     - blocker
     - ``loop`` is a command bench that copies ``$SIGNOFF_NETLIST``, moves the gate pins on the labelled nets B and G3 to new nets found by connectivity, and inserts a Tian probe. It fails when a net is missing or no gate was moved.
     - ``tests/test_loop_bench.py``: the splitter on fixture netlists with the nets, with G3 missing and garbled, and with a gate count other than expected; the split copy's operating point within 1 mV of the schematic's; the margin against a two-pole loop in closed form in both orders of the poles, and a right-half-plane zero read as lag. The bench runs at every corner in ``signoff/stimulator.toml``
     - closed
   * - 2
     - The inner loop has two high-impedance nodes (the OTA output and D1), and Cc from the OTA output to ground gave only 3 to 19 degrees across Cc values and corners. Cc inside a two-stage OTA left the loop unstable.
     - blocker
     - Cc is a Miller capacitor of 0.5 to 2 pF from G3 to D1, which splits the two poles.
     - the loop bench at every corner, codes 1, 8 and 31 and 35 points of E1, where the inner margin is 51.92 to 56.82 deg after row R8's mend, and the Cc fault (``tests/faults/cc_removed.patch``), which ``spec:phase_margin_inner/schematic`` catches at -122.5 deg
     - closed
   * - 3
     - The centroid check groups devices by drain net, and every DAC unit had a private drain behind its own cascode and steering pair. The check saw 62 one-unit devices, so the dac centroid row would fail or pass vacuously.
     - blocker
     - ``unit_array`` joins the drains of all units of one weight into one net, with one cascode and one steering pair per weight. The check fails when a mirror resolves into a different number of devices than its ratio lists.
     - DAC and ``unit_array`` sweep points, and a must-fail case whose units have private drains (the ``unit_array`` point ``unit_array_dac5`` with the DAC's weights resolves into 6 devices in ``signoff/primitives.toml``, and the case ``unit_private_drains`` in ``tests/cases/layouts`` fails with the count message in ``tests/test_checks.py``; the DAC with its cascode and steering pair per weight is not built)
     - open
   * - 4
     - At the end of the cathodic phase the dump pulls OUT and E1 to VSS while the load capacitor holds 2 V. If both electrode switches then open together, E2 falls about 1 V below VSS and forward-biases the junction of its return switch on every pulse.
     - major
     - Every switch has its own control pin and the order is part of the interface. At a phase end the dump closes, the drive switch opens, and the return switch opens at least 0.5 us later.
     - the pulse bench, which prints the lowest electrode voltage over the whole pulse, and the locked row ``electrode_min_voltage`` (above -0.3 V). With the order of this fix and the slow gate drivers of row R7 the lowest electrode voltage is -0.098 to -0.190 V over the corners
     - closed
   * - 5
     - In the dump D1 cannot follow OUT below node A, so at a phase start the charge on D1 and Cc is drawn through M1 and repeated 20 times by M2. The imbalance reached 4.9 % with 5 pF on D1, and a Cc that must slew from the rail adds more.
     - major
     - The sizing code holds 20 (C_D1 dV_D1 + Cc dV_Cc) at or below 0.25 % of Q1 (50 pC). During the dump the OTA's reference input is switched to a fixed level near 0.4 V, or OUT is dumped into a clamp at that level.
     - the pulse bench at every corner, with ``imbalance_pct`` of 0.457 to 0.863 % (code 5 worst) and node A at 0.298 to 0.427 V, and ``tests/test_sizing.py``, which holds 20 (C_D1 + Cc) dV at 0.108 % of Q1 and fails just past 0.25 %. The clamp of row R4 keeps D1 at V_clamp in the dump, so D1 moves by 2.0 V less V_clamp at a phase start
     - closed
   * - 6
     - At code 0 the M5 sink and I_b both vanish, so MCG cuts off, node B floats at its last value and the next phase still delivers nearly full current. A step below 0.8 times the old code cuts MCG off in the same way until node B recharges.
     - major, safety
     - A fixed I_0 of about 0.5 uA from IBIAS is sunk at node A and a matched copy is sourced into node B, so MCG stays biased at every code. EN low pulls node B to VDD and closes the dump.
     - the codestep bench (I_DAC stepped to 0 and to one LSB during idle, a phase 100 us later), and the locked row ``code0_current`` (below 1 uA): 0.236 to 0.322 uA over the corners
     - closed
   * - 7
     - With ratio [1, 20] and one finger per unit, M1's drain diffusion is shared with an M2 finger, which shorts D1 to VDD or OUT and fails LVS. Any odd finger count does the same where units of different devices sit side by side.
     - major
     - Devices meet only on source strips. A run with an odd finger count faces a dummy with its drain (an end dummy, a filler, or a parting dummy that the planner inserts at one slot boundary in every row), and every dummy gate is tied to ``S``. The dummy stays in the diffusion and in the netlist, so any finger count from 1 builds with an exact centroid.
     - ``tests/test_plan.py`` (every strip holds one net and no dummy faces two drains, for every named pattern with 1 to 6 fingers, and the placement cases with their expected grids), and LVS in ``signoff/primitives.toml`` on the placement cases with 1, 3, 5 and 6 fingers a unit
     - closed
   * - 8
     - The compliance routine was to be compared with the V_SD at which a single device leaves saturation, which is a different quantity. A pfet_g5v0d10v5 of 800/4 at 200 uA has lost 1 % of its current at 1.93 V while its V_DSsat is 0.21 V.
     - major
     - The routine is compared with the 1 % point of the same device from a second, fine DC sweep, and with an ideal source in series with a resistor, whose 1 % point is known in closed form.
     - ``tests/test_dc_figures.py``: the routine on a 50 mV sweep of a pfet_g5v0d10v5 of 800/4 um at 200 uA gives 1.925 V, 0.12 mV from a 1 mV sweep read with ngspice's own measure (V_DSsat 0.208 V), and 0.99 V for a 200 uA source behind 5 kohm, as in closed form
     - closed
   * - 9
     - M1 also supplies M3's substrate current, which leaves D1 without reaching node A and grows with V(OUT), so its slope reaches the output multiplied by n. A single M3 gave about 18 Mohm at ss_cold, below the 20 Mohm limit, and added 3 to 4 % to I_stim at OUT of 4.7 V.
     - major
     - M3 is a stack of two nfets so that each sees about half of V(D1) - V(A), and the sizing code counts n dI_sub/dV_OUT of M3 and MCG in the output resistance. The dc bench prints ``rout_mohm`` as a magnitude and ``gout_ns`` signed.
     - the dc bench at every corner on the schematic (``rout_mohm`` from 98 Mohm at ff_cold to 1106 Mohm), and ``tests/test_sizing.py``, which holds n dI_sub/dV_OUT of the upper M3 below a tenth of 1/(20 Mohm). The characterisation table gives 2.3 to 5 times less substrate current than the plan's figures for the 10/1 nfet (pending row ``gaumira:stimulator:isub_plan``)
     - closed
   * - 10
     - Sizing for 60 dB of loop gain with Z_m of 10 Mohm put M1 in moderate inversion, where M1:M2 alone had a sigma of 0.83 % and the node A branch added 1.5 %. The 40-sample mismatch row then passed only about 40 % of the time.
     - major
     - M1 and M2 units sit near 20/12 um in strong inversion, M5 units are at least 16/16 um, MCG and its replica count in the budget, and the cascoded M4 gives Z_m of at least 40 Mohm (about 61 dB). The 3 sigma budget is then about 1.2 %.
     - the op bench with 40 samples at tt, tt_cold and tt_hot (worst 1.09 % of 120 samples, at tt_cold), and ``tests/test_sizing.py``, which holds the 3 sigma budget at 1.03 % with units of 20/16 um for M1 and M2 and 96/16 um for M5. The 200-sample run outside CI is not made yet, so the row stays open
     - open
   * - 11
     - A dc deck that sweeps OUT costs 11 to 36 s a run, so the 120 mismatch runs alone took 11 to 36 min on 2 cores. The time table also left out the peers' DRC, LVS and extraction.
     - major
     - The op deck prints the figures of the mismatch rows at about 4 s a run, and the dc sweep runs at the 11 corners only. The budget is kept from the time of every part measured by the first CI run.
     - the time of every part recorded by each CI run (the closing note of each issue gives each bench's time a run)
     - open
   * - 12
     - A global f_u of 300 kHz needed about 39 pF of CB at node B, some 30,000 um2 of MIM array with its dummy ring against the 40,000 um2 area row.
     - major, stretch row
     - With Cc around M3 the global loop keeps 90 degrees or more at f_u of about 2 MHz without CB, so CB is dropped and kept only as a fallback that the sizing code sizes.
     - the area row and the loop bench, both waiting for the layout and the next issue. The sizing code puts f_u at a quarter of the load zero, and with Cc of 0.67 pF the zero falls to 1.04 MHz, so CB is two units of 23.6 um, 2.26 pF
     - open
   * - R1
     - With the 10 kohm load, OUT moves by n i_M1 R and D1 follows, so charging C = C_D1 + Cc draws current from node A (i_A = i_M1 (1 - s n R C)). The resulting right-half-plane zero at 1/(2 pi n R C) is hidden in the loop bench, which holds OUT with a source. This holds for the plan, whose charge budget (row 5) allows C up to 50 pC / (20 x 1.6 V) = 1.6 pF and so puts the zero at 0.51 MHz, a quarter of the planned f_u of 2 MHz.
     - major
     - The loop bench feeds OUT from its bias source through 10 kohm, and sizing keeps f_u below one third of 1/(2 pi n R (C_D1 + Cc)). Even 0.5 pF of Cc alone puts the zero at 1.6 MHz, so f_u of 2 MHz needs C_D1 + Cc of 0.13 pF or less, or else f_u comes down (about 170 kHz at 1.6 pF) and the CB fallback of row 12 returns.
     - the loop bench with E1 fed through 10 kohm at every corner (global margin 68.60 to 75.05 deg, unity gain 211 to 262 kHz at code 31 and mid-swing), and ``tests/test_sizing.py``, which holds f_u of 294 kHz below a third of the 1.04 MHz zero and fails just past it
     - closed
   * - R2
     - If the controller closes RET1 about 1 us after DRV2, the dump has already opened and M2's 200 uA has no return path. OUT and E2 reach VDD in about 0.1 us, E1 rides 2 V higher on the load capacitor and forward-biases the junction of its drive switch, and the load can see up to (5 + 2) V / 10 kohm = 0.7 mA when RET1 closes. This holds for the plan, whose dump logic looks at the drive pins only while the anodic phase starts from the interphase with both return switches open.
     - major, safety
     - The dump opens only after a drive switch and the opposite return switch have both closed (dump open = DRV1 and RET2, or DRV2 and RET1).
     - the pulse bench's gap run, whose highest electrode voltage of 3.996 to 4.003 V is held at or below 5.3 V by the row ``gap_electrode_max_voltage`` of the project's own
     - closed
   * - R3
     - M3 carries I_DAC, so from code 31 (10 uA) to code 1 (0.32 uA) its gm falls more than tenfold, and the output pole gm3/C_D1 and the right-half-plane zero gm3/Cc fall with it while gm_OTA/Cc, fixed by IBIAS, stays put. This holds for the plan. A 60 degree margin at full scale places the pole and the zero near 3.7 times the inner unity-gain frequency, and a tenfold fall moves them to 0.37 times, which leaves 90 - 2 x 70 = about -50 degrees at code 1.
     - major
     - The OTA's bias follows I_DAC above a small floor from IBIAS, so that its gm scales with M3's. The loop bench runs at the I_DAC of codes 1, 8 and 31 and reports the worst margin.
     - the loop bench at codes 1, 8 and 31, where the inner margin is 51.92 deg or more after row R8's mend, and ``lsb_error_pct`` of the codestep bench (0.66 to 2.57 %), held within half an LSB by the row ``lsb_error`` of the project's own. The OTA's tails are a thirty-second of I_DAC above a floor of 0.025 uA, and ``tests/test_sizing.py`` holds the tail at code 31 at least five times that at code 1
     - closed
   * - R4
     - With OUT fed through 10 kohm between 0.40 and 0.45 V the M3 stack enters triode, the inner loop's gain collapses, and the path from OUT through the OTA into node A is no longer cancelled. The global loop kept 27 to 44 degrees at code 31 and -24 degrees at code 8 near 0.32 V.
     - major
     - The OTA's reference follows max(OUT, V_clamp) with V_clamp above the floor of D1 at every corner and code. A clamp pair compares D1 with V_clamp and takes G3 over when D1 falls to it.
     - the loop bench's points from 0.30 to 0.60 V at three codes, 20 mV apart from 0.36 to 0.50 V at codes 8 and 31, where the global margin is 74.5 deg or more at every corner, and ``tests/test_sizing.py``, which holds V_clamp at least 50 mV above the floor of D1 at tt, ss_cold and ff_hot and codes 1 to 31 (91 mV at the worst point)
     - closed
   * - R5
     - Below code 6 OUT never leaves the floor in the anodic phase, so G3 rests at its rail and the charge of Cc times 20 lands on one phase only (1.5 to 2.8 % imbalance at codes 3 to 5).
     - major
     - The clamp of row R4 keeps G3 off its rail. The V_SD difference of M1 and M2 below the clamp is counted in the sizing code's accuracy budget at codes 1 to 31.
     - the pulse bench at codes 1, 3, 5 and 31, where the imbalance is at most 0.863 % (code 5, fs_cold), and ``tests/test_sizing.py``, whose budget at codes 1 to 31 misses 2 % (11.5 % at code 1, 1.75 % at code 31) and stands as a known miss and the pending row ``gaumira:stimulator:accuracy_low_codes``
     - closed
   * - R6
     - Idle has RET2 closed, so only the anodic start sees a gap between a drive pin and its return pin, and a 1 us gap gave 0.98 % imbalance at code 31.
     - minor
     - Both phases start from the all-open state (rule 11 of the stimulator's README).
     - the pulse bench's gap run, whose imbalance (0.450 to 0.854 %) stays within the pulse run's at every corner
     - closed
   * - R7
     - The electrodes dipped below -0.3 V when the return switches opened: both to -0.56 V at tt and -0.66 V at fs_cold at the all-open phase start, at every code (the pulse bench of the change that added it), and E2 to -0.54 V at tt when RET2 opened 0.5 us after DRV1 fell (a run of the pulse deck). Between the electrodes the load floats with only junction capacitance, so the channel charge that S3 or S4 releases as it opens lands on the electrode. Runs of the pulse deck at tt with one driver changed at a time found two more events of the same kind once these were mended: the dump opening at an anodic start pulled OUT and E2 to -0.24 V, and S1 or S2 opening at a phase end of code 1 pulled the electrode to -0.18 V.
     - major
     - The drivers of S3, S4, S5 and of the nfet gates of S1 and S2 pull down through one finger of 0.42/10 um, so these gates fall in about 20 ns while they still rise in a few ns. A switch that opens on a slow gate drains its channel charge to its held side while it conducts, and only the overlap charge of the gate's swing from V_T to 0 reaches the floating electrode. The bridge bench keeps the order of design rules 1, 2 and 11 at every corner (the dump opens 4.58 ns or more after the later of the drive and opposite return switches, a drive switch opens 7.75 ns or more after the dump closes) and the switch drop at 18.80 mV or less.
     - the pulse bench at every corner, where the lowest electrode voltage is -0.098 to -0.190 V, ``tests/test_pulse_figures.py``, which holds the pulse bench's dip in the all-open state at tt (-0.088 V) within 25 % of the hand calculation C_ov V_T / C_E (-0.102 V, from S3's overlap capacitance on E1, its threshold and every capacitance on E1 of an operating point) and ``vmin_v`` at or below it, and ``run_bridge.py`` at the eleven corners
     - closed
   * - R8
     - The inner loop kept 44.4 deg at code 1 and mid-swing at ff_hot (44.8 at sf_hot) in the probe, and the loop bench of the change that added it gave 44.07 and 44.33 deg there. The return ratio at G3 is not minimum phase: its phase rises by about 240 deg below the crossing, so a margin read there alone does not prove stability.
     - major
     - The loop bench reads the inner margin at two breaks, G3 and D1 (the inputs of the OTA and the clamp), and prints the lower. The OTA's tails follow I_DAC at a thirty-second instead of a sixteenth, its floor is 0.025 uA instead of 0.05 uA, and Cc is 0.67 pF instead of 0.50 pF (the sizing code's ``OTA_SHARE``, ``OTA_FLOOR`` and ``CC_SHARE``). The sizing code's budget ``inner_margin``, a two-stage Miller estimate, gives 80.9 deg or more against the bench's 51.9 deg and leaves out about 25 deg of lag that the bench finds, so the bench alone holds the row.
     - the loop bench at every corner, codes 1, 8 and 31 and 35 points of E1 (inner margin 51.92 to 56.82 deg, worst at the G3 break at code 31 and mid-swing, ss_cold), and ``tests/test_sizing.py`` with a case just past the ``inner_margin`` budget. The margins towards the goal of 60 deg and what would raise them are in ``doc/stimulator.rst``
     - closed
   * - R9
     - At code 31 and mid-swing the global DC loop gain was 44.7 dB at ff_cold and 45.9 dB at ff_hot against 63.8 dB at tt, and R_out was 98 Mohm at ff_cold against the sizing target of 100 Mohm. The sizing code held the node voltages at their tt values and its table had only tt, ss_cold and ff_hot.
     - major
     - The table holds every corner of the specification, and the sizing code solves the node voltages and each device's region at each of them. With VC4 at 3.2 to 3.4 V, M4 sat in triode at every corner (Z4O at 4.56 to 4.68 V), and at the ff corners the impact-ionisation current of the M4 cascode left node B for its well on VDD. Both M4 cascodes now have their bodies on their sources, and the VC4 foot is one finger of 0.5/8 um, which puts VC4 at 3.22 to 3.40 V. The sizing code gives a loop gain of 64.2 dB or more at every corner. Its budget ``saturation_margin`` asks 50 mV of V_DS - V_DSsat of every device at codes 1 and 31 and gets 47 mV (pending row ``gaumira:stimulator:saturation_margin``).
     - ``tests/test_sizing.py`` (``test_m4_leaves_saturation_with_the_old_bias`` finds M4 in triode and the loop gain 45.3 dB at ff_cold with the old bias), the sizing budgets at the eleven corners, and the dc bench, which gave R_out of 308 to 1463 Mohm over the eleven corners on the mended schematic (``signoff sim signoff/stimulator.toml dc --schematic`` at each corner)
     - closed
   * - R10
     - At code 31 and E1 at 4.55 V the global unity gain falls below the band's 50 kHz as M2 nears triode: the loop bench gives 20.9 kHz at sf_hot to 64.5 kHz at fs_cold over the corners, with the margin at 87.9 deg or more.
     - minor
     - None for stability. The band's lower edge is there for settling at the end of a cathodic phase, which the pulse bench's imbalance covers.
     - the pulse bench at every corner, whose imbalance at code 31 is 0.001 to 0.099 %
     - closed
   * - R11
     - MEN (two fingers of 2/0.5 um) has its gate on EN, a digital net, and its drain on node B, a quiet net. With the library's own strap its gate bar lies 0.24 um from the drain's metal, and the shield check counts runs in that cell alone with no room for a VSS wire. A quiet met2 wire crossing a digital met3 wire counts as a run even with VSS beside both, so met2 and met3 routes that cross EN on its way to MEN fail.
     - major
     - The mirror takes ``gate_reach``, poly from the diffusion to the gate contacts, and MEN is drawn with 3.5 um of it, so its gate bar stands 3.69 um above the diffusion. A VSS met2 strip runs across MEN's poly between the drain and the gate contacts. EN leaves MEN's gate in a channel track of its own that rises straight to the top edge, and the jumpers of quiet nets keep 4 um below the start of that track, so no quiet wire crosses or runs beside EN in the source cell.
     - the shield check of the ``layout`` bench on ``stimulator_source`` (no unshielded run), and the MEN cases of ``tests/test_shields.py``: MEN as drawn gives no run, with the library's strap it gives runs, and one grid step either side of the edge (2.825 um of reach gives none, 2.82 um two)
     - closed for the source cell; the top cell's routes to the bridge come with its layout
   * - R14
     - The loop bench solved 54 operating points a corner, each restarting gmin stepping at about 1 s under signoff's ngspice, and the Cc fault reruns it at every corner, which with the rest summed to about 51 minutes at schematic cost.
     - major for CI
     - The bench takes 20 mV steps only in the floor band at codes 8 and 31 and 50 mV steps elsewhere (35 points). It runs in two ngspice runs a corner: the operating point at code 8 and E1 of 0.40 V, whose every net then serves as a nodeset for all points, which brings a point's operating point from about 870 Newton iterations to 10 to 20. Each ac analysis saves only its two probe vectors.
     - the time of each configuration printed by every CI run, and the bench times and the Cc fault's time on their own lines in ``doc/stimulator.rst``
     - closed
   * - L1
     - A cell drawn with ``ring = "none"`` could not be signed off. The five built points of a random draw of 52 failed Magic's latch-up rules LU.2 (nfet) or LU.3 and nwell.4 (pfet), and LVS and extraction refused them because the port B had no label on a drawn shape. The cases are ``ringless_n7x6``, ``ringless_p6x6x3``, ``ringless_n2x8_w20``, ``ringless_n7x8`` and ``ringless_n8x8``.
     - major
     - A ringless cell draws tap strips of its body kind under, between and over its rows, joined by li and met1 round the cell to the label B, inside the nwell of a pfet. A finger wider than the taps' latch-up reach allows is refused with advice. The layout checks count a strip that does not reach B as untied.
     - the five cases in ``tests/cases/placements`` and the sweep points ``mirror_n1x4_none``, ``mirror_p1x4_none``, ``diffpair_n2x2_none`` and ``unit_array_p1x1x2_none``, clean in drc, lvs, pex and lef in ``signoff run signoff/primitives.toml``, the reach test of ``tests/test_layout.py``, and the strip tests of ``tests/test_checks.py``
     - closed
   * - L2
     - A refusal such as ``ratio [3, 3] has no one-row common-centroid order with 3 fingers a unit; fingers = 6 builds`` advised a change that doubles the device's width.
     - minor
     - A change of fingers comes with the w that keeps w times fingers, exactly where one builds and otherwise the w nearest on the 5 nm grid, with the new total stated.
     - ``tests/test_plan.py``, which applies every advised change of every refused case, plans it and checks that it builds and keeps the device's total width
     - closed
