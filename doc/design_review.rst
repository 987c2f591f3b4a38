Design review
=============

This table lists the findings of the design review of the plan (rows 1 to 12) and three later cases from a second review of the plan (rows R1 to R3). Each row gives its fix and the test or run that will cover it. Figures in rows 1 to 12 are those of the short runs in the design review of the plan. Rows R1 to R3 are worked from the plan's own numbers. A row stays open until its covering test or run exists.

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
     - tests of the net splitter on a fixture netlist, the split copy's operating point within 1 mV of the unsplit one, and the margin figure against a two-pole circuit with a closed-form margin
     - open
   * - 2
     - The inner loop has two high-impedance nodes (the OTA output and D1), and Cc from the OTA output to ground gave only 3 to 19 degrees across Cc values and corners. Cc inside a two-stage OTA left the loop unstable.
     - blocker
     - Cc is a Miller capacitor of 0.5 to 2 pF from G3 to D1, which splits the two poles.
     - the loop bench at every corner and the three output voltages, and the Cc fault (``spec:phase_margin_inner``)
     - open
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
     - the pulse bench, which prints the lowest electrode voltage over the whole pulse, and the locked row ``electrode_min_voltage`` (above -0.3 V)
     - open
   * - 5
     - In the dump D1 cannot follow OUT below node A, so at a phase start the charge on D1 and Cc is drawn through M1 and repeated 20 times by M2. The imbalance reached 4.9 % with 5 pF on D1, and a Cc that must slew from the rail adds more.
     - major
     - The sizing code holds 20 (C_D1 dV_D1 + Cc dV_Cc) at or below 0.25 % of Q1 (50 pC). During the dump the OTA's reference input is switched to a fixed level near 0.4 V, or OUT is dumped into a clamp at that level.
     - the pulse bench at every corner (``imbalance_pct`` and ``va_peak_v``), and a test of the sizing code that asserts the budget
     - open
   * - 6
     - At code 0 the M5 sink and I_b both vanish, so MCG cuts off, node B floats at its last value and the next phase still delivers nearly full current. A step below 0.8 times the old code cuts MCG off in the same way until node B recharges.
     - major, safety
     - A fixed I_0 of about 0.5 uA from IBIAS is sunk at node A and a matched copy is sourced into node B, so MCG stays biased at every code. EN low pulls node B to VDD and closes the dump.
     - the codestep bench (I_DAC stepped to 0 and to one LSB during idle), and the locked row ``code0_current`` (below 1 uA)
     - open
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
     - a unit test of the compliance routine on both circuits
     - open
   * - 9
     - M1 also supplies M3's substrate current, which leaves D1 without reaching node A and grows with V(OUT), so its slope reaches the output multiplied by n. A single M3 gave about 18 Mohm at ss_cold, below the 20 Mohm limit, and added 3 to 4 % to I_stim at OUT of 4.7 V.
     - major
     - M3 is a stack of two nfets so that each sees about half of V(D1) - V(A), and the sizing code counts n dI_sub/dV_OUT of M3 and MCG in the output resistance. The dc bench prints ``rout_mohm`` as a magnitude and ``gout_ns`` signed.
     - the dc bench at every corner, and a sizing test that the substrate term stays below a tenth of the output conductance limit
     - open
   * - 10
     - Sizing for 60 dB of loop gain with Z_m of 10 Mohm put M1 in moderate inversion, where M1:M2 alone had a sigma of 0.83 % and the node A branch added 1.5 %. The 40-sample mismatch row then passed only about 40 % of the time.
     - major
     - M1 and M2 units sit near 20/12 um in strong inversion, M5 units are at least 16/16 um, MCG and its replica count in the budget, and the cascoded M4 gives Z_m of at least 40 Mohm (about 61 dB). The 3 sigma budget is then about 1.2 %.
     - the op bench with 40 samples at tt, tt_cold and tt_hot, and a 200-sample run outside CI for the datasheet
     - open
   * - 11
     - A dc deck that sweeps OUT costs 11 to 36 s a run, so the 120 mismatch runs alone took 11 to 36 min on 2 cores. The time table also left out the peers' DRC, LVS and extraction.
     - major
     - The op deck prints the figures of the mismatch rows at about 4 s a run, and the dc sweep runs at the 11 corners only. The budget is kept from the time of every part measured by the first CI run.
     - the time of every part recorded by each CI run
     - open
   * - 12
     - A global f_u of 300 kHz needed about 39 pF of CB at node B, some 30,000 um2 of MIM array with its dummy ring against the 40,000 um2 area row.
     - major, stretch row
     - With Cc around M3 the global loop keeps 90 degrees or more at f_u of about 2 MHz without CB, so CB is dropped and kept only as a fallback that the sizing code sizes.
     - the area row and the loop bench
     - open
   * - R1
     - With the 10 kohm load, OUT moves by n i_M1 R and D1 follows, so charging C = C_D1 + Cc draws current from node A (i_A = i_M1 (1 - s n R C)). The resulting right-half-plane zero at 1/(2 pi n R C) is hidden in the loop bench, which holds OUT with a source. This holds for the plan, whose charge budget (row 5) allows C up to 50 pC / (20 x 1.6 V) = 1.6 pF and so puts the zero at 0.51 MHz, a quarter of the planned f_u of 2 MHz.
     - major
     - The loop bench feeds OUT from its bias source through 10 kohm, and sizing keeps f_u below one third of 1/(2 pi n R (C_D1 + Cc)). Even 0.5 pF of Cc alone puts the zero at 1.6 MHz, so f_u of 2 MHz needs C_D1 + Cc of 0.13 pF or less, or else f_u comes down (about 170 kHz at 1.6 pF) and the CB fallback of row 12 returns.
     - the loop bench with the resistive load, at every corner and the three output voltages
     - open
   * - R2
     - If the controller closes RET1 about 1 us after DRV2, the dump has already opened and M2's 200 uA has no return path. OUT and E2 reach VDD in about 0.1 us, E1 rides 2 V higher on the load capacitor and forward-biases the junction of its drive switch, and the load can see up to (5 + 2) V / 10 kohm = 0.7 mA when RET1 closes. This holds for the plan, whose dump logic looks at the drive pins only while the anodic phase starts from the interphase with both return switches open.
     - major, safety
     - The dump opens only after a drive switch and the opposite return switch have both closed (dump open = DRV1 and RET2, or DRV2 and RET1).
     - the pulse bench run with a 1 us gap from DRV to RET, which prints the highest electrode voltage, held at or below 5.3 V by a row of the project's own (not in the locked specification)
     - open
   * - R3
     - M3 carries I_DAC, so from code 31 (10 uA) to code 1 (0.32 uA) its gm falls more than tenfold, and the output pole gm3/C_D1 and the right-half-plane zero gm3/Cc fall with it while gm_OTA/Cc, fixed by IBIAS, stays put. This holds for the plan. A 60 degree margin at full scale places the pole and the zero near 3.7 times the inner unity-gain frequency, and a tenfold fall moves them to 0.37 times, which leaves 90 - 2 x 70 = about -50 degrees at code 1.
     - major
     - The OTA's bias follows I_DAC above a small floor from IBIAS, so that its gm scales with M3's. The loop bench runs at the I_DAC of codes 1, 8 and 31 and reports the worst margin.
     - the loop bench at codes 1, 8 and 31, and ``lsb_error_pct`` of the codestep bench, held by a row of the project's own
     - open
