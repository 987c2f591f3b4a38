Stimulator output stage
=======================

The output stage sources I_stim = 20 I_DAC into the electrodes E1 and E2 through an H-bridge. It is the two-loop source of *A Least-Voltage Drop High Output Resistance Current Source for Neural Stimulation* (Sections III and IV), built at schematic level from Gaumira's primitives and the 5 V devices of the kit. ``blocks/stimulator/README.md`` gives the pins, the switching sequence and the design rules. This page gives the circuit as built, its sizing and the bench figures.

Circuit
-------

M1 and M2 are one pfet ``mirror`` [1, 20] whose gate is node B. An OTA with complementary input pairs drives G3, the gate of the lower device of the M3 stack, so that D1 follows OUT. M3 takes M1's current into node A, where the M5 sink draws 1.25 I_DAC and MCG returns I_b = 0.25 I_DAC plus I_0 from node B. The cascoded M4 sources I_b plus I_0 into node B, and an IBIAS copy sinks I_0 at node A. The upper M3 device and both M4 cascodes take their gate from VC4, about 3.3 V.

Every copy of I_DAC is taken at matched drains. The replica of MCG in the input branch has four units of MCG's width (4 um), MCG is 1.2 times as wide so that both run at one current density at full scale, and the bias branch is cascoded by a copy of MCG. V_CG comes from an IBIAS copy through a diode-connected nfet above a long nfet in triode, which puts node A between 0.24 and 0.43 V over the corners and codes.

The OTA's tails are copies of I_DAC from the gate of M5, a thirty-second of I_DAC each, and the nfet tail has a floor of 0.025 uA from IBIAS. Its two pairs sum through simple mirrors into G3, and Cc (0.67 pF) runs from G3 to D1. A clamp pair compares D1 with V_clamp, the gate voltage of an nfet diode at 0.5 uA (0.58 to 0.90 V over the corners), and its mirror pulls G3 down once D1 reaches V_clamp. Its tail is twice the OTA's pfet tail, so it overrides the OTA when OUT sits below V_clamp, and it is off a few hundred mV above. D1 then follows max(OUT, V_clamp). MEN pulls node B to VDD while EN is low.

.. list-table::
   :header-rows: 1

   * - Instance
     - Primitive
     - Unit (um)
     - Ratio
     - Role
   * - ``m12``
     - pfet ``mirror``, centroid2d in 7 rows, ntap ring
     - 2 x 10/16
     - [1, 20]
     - M1 and M2
   * - ``m3_upper``, ``m3_lower``
     - nfet ``mirror``
     - 2 x 10/2
     - [1] each
     - M3 stack
   * - ``m5``
     - nfet ``mirror``, ptap ring
     - 4 x 24/16
     - [4, 5, 1]
     - input branch, sink at node A, bias branch
   * - ``mcg``, ``mcg_replica``, ``mcg_bias``
     - nfet ``mirror``
     - 2 x 4.8/2, 2 x 4/2, 2 x 4.8/2
     - [1], [4], [1]
     - MCG, its replica, the bias branch cascode
   * - ``m4``, ``m4_cascode_diode``, ``m4_cascode``
     - pfet ``mirror``
     - 2 x 8/20, 2 x 4/2
     - [1, 1], [1], [1]
     - M4 with its diode and cascodes, the cascodes' bodies on their sources
   * - ``ibias``, ``p0``
     - nfet and pfet ``mirror``
     - 2 x 4/16, 2 x 2/8
     - [10, 1, 1, 1, 1], [1, 1, 1]
     - IBIAS diode, I_0 at node A and in the bias branch, the pfet line, the VC4 stack
   * - ``ota_n``, ``ota_p``
     - ``diffpair`` abba
     - 2 x 2/2
     - [1, 1]
     - complementary input pairs
   * - ``ota_tail``, ``ota_ref``, ``ota_floor``, ``ota_ptail``
     - ``mirror``
     - 2 x 6/16, 0.42/16.8, 2 x 1/8
     - [1], [1], [1], [1, 1, 2]
     - tails following I_DAC, and the floor
   * - ``ota_up``, ``ota_down``, ``ota_fold1``, ``ota_fold2``, ``ota_sink``
     - ``mirror``
     - 2 x 1/1
     - [1, 1]
     - summing mirrors into G3
   * - ``clamp``, ``clamp_sink``, ``vcl_diode``
     - ``diffpair``, ``mirror``
     - 2 x 2/2, 2 x 1/1, 2 x 4/1
     - [1, 1], [1, 1], [1]
     - reference clamp
   * - ``cc``, ``cb``
     - ``mim_array``
     - 18.105 x 18.105, 23.625 x 23.625
     - [1], [2]
     - Cc from G3 to D1, CB from node B to VDD
   * - ``men``
     - pfet ``mirror``
     - 2 x 2/0.5
     - [1]
     - enable

``blocks/stimulator/schematic.py`` builds the Hdl21 module from these instances and the H-bridge, and ``make`` writes ``build/netlist/stimulator.spice``. The nets B, G3, A, D1 and OUT keep their names at the top level.

Sizing
------

``blocks/stimulator/sizing.py`` takes the unit devices as its choices, derives the rest from the sizing equations and the characterisation table (see ``doc/characterisation.rst``), writes ``blocks/stimulator/sizes.toml`` and prints every budget. ``make sizes`` reruns it, and ``make characterisation`` reruns the table. The budgets below are from ``.venv/bin/python blocks/stimulator/sizing.py`` on the committed table, which holds the eleven corners of the specification.

Node voltages are solved at every corner from the table's V_GS at each device's own V_DS and V_SB, at full scale with D1 and OUT at mid-swing, and again at code 1. The VC4 and V_CG stacks are solved as a diode over a triode foot that shares its gate, with the diode's body on the rail. Node B follows from M1's V_SG, node A from MCG's V_GS under V_CG, the M3 stack from VC4, and Z4, Y4 and Z4O from M4 and its cascodes. Each device's V_DS - V_DSsat is then read at its own bias, and the loop gain, Z_m and R_out take their g_m and g_ds at the same biases. A bias outside every sweep of the table stops the run with the device and its bias named. A cascode driven deeper into triode than its sweep reaches is held at the sweep's first V_DS (20 mV), so its margin is then an upper bound.

.. list-table::
   :header-rows: 1

   * - Node
     - Full scale, mid-swing, over the eleven corners (V)
   * - A
     - 0.25 to 0.33
   * - B
     - 3.17 to 3.39
   * - VC4
     - 3.22 to 3.40
   * - Z4O
     - 4.41 to 4.59
   * - M3M
     - 1.75 to 1.99
   * - G3
     - 1.25 to 1.36

.. list-table::
   :header-rows: 1

   * - Budget
     - Equation
     - Worst figure (corner)
     - Range over the corners
     - Limit
   * - loop gain
     - G_m2 Z_m / n
     - 64.15 dB (fs_cold)
     - 64.15 to 68.06
     - at least 60 dB
   * - transimpedance
     - r_o of the cascoded M4 in parallel with MCG's output resistance and its substrate conductance
     - 54.67 Mohm (fs_cold)
     - 54.67 to 109.4
     - at least 40 Mohm
   * - output resistance
     - 1 / (1 / (r_o2 (1 + LG)) + n dI_sub/dV_OUT)
     - 913.2 Mohm (fs_cold)
     - 913.2 to 1812
     - at least 100 Mohm
   * - substrate share
     - n dI_sub/dV_OUT of the upper M3 times 20 Mohm
     - 0 at every corner
     - 0
     - at most 0.1
   * - saturation margin
     - V_DS - V_DSsat of every device of the stage, codes 1 and 31
     - 0.0473 V (ff_cold)
     - 0.0473 to 0.134
     - at least 0.05 V, missed
   * - compliance
     - the larger of node B's headroom and the V_SD where the OTA offset lifts I_stim by 1 %
     - 0.3674 V (sf_hot)
     - 0.2136 to 0.3674
     - at most 0.25 V, missed
   * - accuracy, 3 sigma
     - M1:M2, M5, M4's copy, I_0, MCG against its replica, at code 31
     - 1.18 % (fs_cold)
     - 0.8974 to 1.18
     - at most 1.2 %
   * - phase-start charge
     - 20 (C_D1 + Cc) (2.0 V - V_clamp), lowest V_clamp of the corners
     - 0.1084 % Q1
     - one figure
     - at most 0.25 % Q1
   * - global unity gain, low
     - G_m1 / (2 pi (C_gates + CB))
     - 230.5 kHz (sf_hot)
     - 230.5 to 293.9
     - at least 50 kHz
   * - global unity gain, high
     - the same, against a third of the load zero
     - 293.9 kHz (fs_cold)
     - 230.5 to 293.9
     - at most 347.1 kHz
   * - OTA bias tracking
     - tail at code 31 over tail at code 1
     - 9.64
     - one figure
     - at least 5
   * - inner margin, estimate
     - 90 deg less the lag of the output pole gm3 / (C_D1 + C_G3), the zero gm3 / Cc and the cascode node, at f_u = G_m,OTA / Cc, codes 1 and 31 at mid-swing
     - 80.93 deg (ff_cold)
     - 80.93 to 81.10
     - at least 50 deg
   * - clamp above the floor of D1
     - V_clamp - (V_A + V_DSsat of the lower M3 + 50 mV), codes 1 to 31
     - 0.07259 V (sf_hot)
     - 0.07259 to 0.4875
     - at least 0.05 V
   * - accuracy at codes 1 to 31
     - the clamp's V_SD term plus 3 sigma, at each code
     - 12.79 % (fs_cold)
     - 9.136 to 12.79
     - at most 2 %, missed

The inner-margin estimate is a two-stage Miller loop with the OTA's pairs as the first stage and the lower M3 as the second. It reads 81.0 deg at tt against 53.9 to 58.6 deg that the loop bench gives at mid-swing (codes 1, 8 and 31, tt), so it leaves out about 25 deg of lag that the bench finds at both breaks, and the bench alone holds the row. It follows the bench's sense for the OTA's tail: the tail that is built, a thirty-second of I_DAC above a floor of 0.025 uA, gave 52.0 to 59.7 deg at ff_hot and ss_cold where a sixteenth above 0.05 uA gave 44.1 deg at code 1 (design review R8).

``tests/test_stimulator_benches.py`` compares the solved node voltages at tt with an operating point of the schematic within 30 mV, and M4's V_DS and margin at tt with those of one of its output fingers within 30 mV. Operating points of the schematic with the op deck's bias, at ff_cold, tt and fs_hot for code 31 and at tt, ss_hot and fs_hot for code 1 (I_DAC of 0.32 uA), gave M4 a margin of 62 mV at ff_cold against the sizing code's 47 mV, and the cascodes 121 to 391 mV at code 1.

The margin of the stage is set by VC4, which is fixed while node B moves by about 0.6 V between code 31 and code 1. VC4 must be low enough for M4 to stay saturated at full scale and high enough for the M4 cascodes to stay saturated at code 1, where node B rises towards Z4O. A foot of one finger of 0.5/20 um put the cascodes 0.20 V into triode at code 1 (ss_hot), 0.5/12 um left them 45 mV into triode at fs_hot, 0.5/10 um gave a margin of 39 mV at fs_hot, and 0.5/8 um, the foot that is built, leaves 47 mV at ff_cold, where M4 itself is worst at full scale. The budget of 50 mV is missed by 3 mV, and the miss stands as the pending row ``gaumira:stimulator:saturation_margin``. A VC4 that follows I_DAC would widen the window.

The cascodes of M4 have their bodies on their sources (Z4O and Z4), so each needs an nwell of its own. With the bodies on VDD the impact-ionisation current of the cascode left node B for the well at the ff corners, and with the earlier foot of two 0.5/16 um fingers M4 sat in triode at every corner (design review R9). On that old bias the sizing code gives a loop gain of 45.3 dB at ff_cold and 46.5 dB at ff_hot, against the 44.7 and 45.9 dB that the probe of R9 measured, and ``tests/test_sizing.py`` holds it there.

The compliance budget misses at the hot corners. Its offset term reads the OTA's systematic offset near VDD, where only the nfet pair conducts, from the copy errors of the 1/1 um summing mirrors (3.2 mV at tt and 4.6 mV at sf_hot, against 3.45 mV and 5.0 mV from operating points of the schematic), and finds the V_SD of M2 at which that offset lifts I_stim by 1 %. It stands as a known miss in ``tests/test_sizing.py`` and as the pending row ``gaumira:stimulator:compliance_target``. The accuracy at codes 1 to 31 misses below code 31 for the reasons given in the pending row ``gaumira:stimulator:accuracy_low_codes``. At code 1 I_0 is 1.5 times I_DAC, so the mismatch of the two I_0 copies and of M4's copy dominates, and M1 and M2 differ in V_SD by up to V_clamp while OUT sits at VSS. The locked accuracy rows are taken at code 31 and mid-swing, where they hold.

The clamp budget reads node A at each code from the MCG sweep, whose currents are I_b at codes 1, 3, 5, 8 and 31. Mismatch is read from the table's points, which sit at node A of 0.29 V and V_DS of 0.4 V for M4 and 3.09 V for MCG, because the sweeps carry no mismatch pairs.

Testbenches
-----------

Each bench is a ``[[bench]]`` of ``signoff/stimulator.toml``, a plain ngspice deck in ``blocks/stimulator/benches/`` but for the loop bench, which is a command. I_DAC and IBIAS of 5 uA come from ideal sources on a quiet supply of their own. In the op, dc and ripple benches the block is in its cathodic state (EN, DRV1 and RET2 high) with I_DAC of 10 uA, and E1 is held by a voltage source through a 0 V sense source. The loop bench feeds E1 through 10 kohm, and the pulse and codestep benches drive the real load of 10 kohm in series with 10 nF from E1 to E2 through the H-bridge.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Prints
     - Time a run
   * - ``op``
     - operating point with E1 at 2.5 V
     - ``error_pct``, ``overhead_ua``
     - 4.5 s
   * - ``dc``
     - E1 from 2.3 V to VDD in 50 mV steps, then ``dc_figures.py``
     - ``compliance_v``, ``rout_mohm``, ``gout_ns``
     - 59 s
   * - ``ripple``
     - transient, 100 mV peak to peak at 10 kHz on VDD, E1 at 2.5 V
     - ``gm_ua_per_v``
     - 6.6 s
   * - ``loop``
     - ``loop.py``, probes at node B, G3 and D1 on a split copy of the netlist, ac analyses at 35 points of code and E1
     - ``pm_global_deg``, ``pm_inner_deg``
     - 59 s
   * - ``pulse``
     - ``pulse.sp``, eight transients of one biphasic pulse, then ``pulse_figures.py``
     - ``imbalance_pct``, ``vmin_v``, ``vmax_v``, ``va_peak_v`` and the same with ``gap_``
     - 44 s
   * - ``codestep``
     - ``codestep.sp``, two transients of a code step and a cathodic phase
     - ``code0_ua``, ``lsb_error_pct``
     - 10.5 s

The times are the mean over the runs of ``.ci/run`` on a clean clone of commit f2bcfbb, held to 2 cores, where the whole stimulator configuration took 701 s (131 op runs, 11 dc runs, 11 ripple runs and the planted fault), and 635 s in the run of commit 1d25c2d. The dc deck is the slow one because signoff's ngspice runs in HSPICE compatibility, where every point of a DC sweep of this block starts with gmin stepping (about 0.5 s a point, against 0.03 s without it). The times of the loop, pulse and codestep benches are those of one run at tt on a machine with idle cores, with the start-up file that signoff writes. In ``.ci/run`` on a clean clone of commit 4b778ef, held to 2 cores, where the loop bench had two breaks and nodesets on a few nets only, it took 34 to 66 s a corner, the pulse bench 35 to 52 s and the codestep bench 10 to 14 s, and the stimulator configuration took 1680 s of the 2315 s of the whole run.

Cc fault: 493 s, the loop bench at the eleven corners on the patched schematic (``.ci/run`` of commit 4b778ef, 2 cores).

The figures below are from ``signoff run -j 6 signoff/stimulator.toml`` on the sizes of this page (the OTA's tails at a thirty-second of I_DAC, Cc of 0.67 pF and the slow drivers of the bridge), on the schematic at the eleven corners, and for ``accuracy_mismatch`` over 40 samples at tt, tt_cold and tt_hot.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst figure
     - Point and corner
     - Range
     - Limit
   * - accuracy
     - -0.025 %
     - ff_cold
     - -0.025 to -0.008 %
     - within 2 %
   * - accuracy_mismatch
     - 1.121 %
     - tt_cold, sample 10
     - -0.992 to 1.121 %
     - within 2 %
   * - compliance
     - 0.402 V
     - sf_hot
     - 0.246 to 0.402 V
     - at most 0.5 V
   * - output_resistance
     - 302 Mohm
     - sf_hot
     - 302 to 1380 Mohm
     - at least 20 Mohm
   * - supply_transconductance
     - 0.343 uA/V
     - ff_hot
     - 0.287 to 0.343 uA/V
     - at most 20 uA/V
   * - phase_margin
     - 68.60 deg
     - code 31, E1 at 2.5 V, sf_cold
     - 68.60 to 75.05 deg
     - at least 45 deg
   * - phase_margin_inner
     - 51.92 deg
     - G3 break, code 31, E1 at 2.5 V, ss_cold
     - 51.92 to 56.82 deg
     - at least 45 deg
   * - charge_imbalance
     - 0.863 %
     - code 5, fs_cold
     - 0.457 to 0.863 %
     - at most 1 %
   * - electrode_min_voltage
     - -0.190 V
     - E1 at the cathodic end, code 31, ff_hot
     - -0.190 to -0.098 V
     - at least -0.3 V
   * - code0_current
     - 0.322 uA
     - fs_hot
     - 0.236 to 0.322 uA
     - at most 1 uA
   * - gap_electrode_max_voltage (own row)
     - 4.003 V
     - ss_hot
     - 3.996 to 4.003 V
     - at most 5.3 V
   * - lsb_error (own row)
     - 2.57 %
     - fs_cold
     - 0.66 to 2.57 %
     - within 50 %
   * - quiescent_overhead (stretch)
     - 22.1 uA
     - sf_cold
     - 21.4 to 22.1 uA
     - at most 40 uA

The output resistance holds the sizing target of 100 Mohm at every corner. The compliance is above the plan's target of 0.25 V at ten of the eleven corners (all but fs_cold), as the sizing budget foresees, and stands as the pending row ``gaumira:stimulator:compliance_target``. The gap run's imbalance (0.450 to 0.854 %) stays within the pulse run's own at every corner, so a skew of 1 us costs no charge balance, and node A peaks at 0.30 to 0.43 V over a pulse, so MCG stays in regulation.

The lowest electrode voltage comes at the all-open start at most corners (-0.088 V at tt, -0.179 V at tt_cold), and there the hand calculation of the overlap charge of S3 gives -0.102 V at tt. At full scale at ff_hot (-0.190 V) and at tt (-0.098 V) it comes at the end of a cathodic phase instead, where the dump pulls OUT, and with it E1 through the still closed S1, from about 4 V to VSS and slightly past it before S1 opens.

The worst inner margin lies at the G3 break at full scale and mid-swing at every corner, 51.92 to 56.82 deg, while the D1 break reads more there. With the OTA's tails at a sixteenth of I_DAC above 0.05 uA and Cc of 0.50 pF the same bench gave 44.07 deg at code 1 and mid-swing at ff_hot (``signoff run`` of the change that added the loop bench, design review R8). Both margins stay below the project's goal of 60 deg. Probes of the loop bench on variants of the sizes showed what moves them, with these costs:

* Doubling the width of the lower M3 to 20 um a finger raised the G3 margin at tt, code 31 and mid-swing from 53.9 to 59.5 deg and at code 8 from 59.9 to 69.7 deg, and moved the D1 margin by less than 2 deg. It costs 40 um2 of gate, more load on the OTA's output and a new sweep of the characterisation table, and it leaves the phase-start charge alone, because the lower M3's drain is M3M and not D1.
* Halving the OTA's tails once more raised the D1 margin at ff_hot by 3 to 7 deg but lowered the G3 margin at code 31 by 3 deg, and it slows D1's settling at a phase start.
* Cc of 0.8 to 1.1 pF, probed at ff_hot with the earlier tails and Cc of 0.50 pF, moved the G3 margin at code 31 by less than 2 deg and lowered the global margin by 4 to 9 deg, through the load zero, while it adds 20 x 1.6 V per pF to the phase-start charge and calls for more CB.
* A resistor of 8 kohm (1/gm3 at full scale) in series with Cc lowered the G3 margin at tt and code 31 to 45 deg.

The global margin's worst is 68.6 deg, above the goal, at full scale and mid-swing at sf_cold.

The planted fault ``m1_width_doubled`` gives M1 two units of the mirror, and ``spec:accuracy/schematic`` catches it at -49.99 %. The planted fault ``cc_removed`` is caught by ``spec:phase_margin_inner/schematic`` at -122.5 deg, while the global margin under the same fault stays at 77.3 deg or more at every corner, so the global row has no fault entry of its own.

Loop bench
~~~~~~~~~~

``blocks/stimulator/benches/loop.py`` is a command bench. ``netsplit.py`` flattens ``$SIGNOFF_NETLIST`` from the top cell ``stimulator`` and moves every transistor gate on node B to a net of its own, and every gate on G3 and on D1 likewise. A net also owns its pieces ``NET__*`` of an rc extraction, and the split fails unless it moved as many gates as the sizes file gives (42 on B, from the 21 units of two fingers of M1 and M2, 2 on G3 from the lower M3, and 6 on D1 from the inputs of the OTA's two pairs and of the clamp). It also fails on a missing net, a line it cannot read, or an instance of a cell that is neither defined nor a kit device. The flat copy takes both sides of each break, A and OUT as ports.

At each break a 0 V source runs from the driving net to the gates and a current source feeds the driving net. Each point runs one ac analysis with 1 V in the source and one with 1 A from the current source, from 10 Hz to 1 GHz at ten points a decade. With V1 the driving net's voltage in the first and I2 the current into the gates in the second, the return ratio is T = -(V1 + I2) / (1 + V1 + I2), which is 1 / (1 + T) = 1 / (1 + T_v) + 1 / (1 + T_i) of the double injection. The margin is read where |T| falls through unity, as 180 degrees plus the phase there taken into the turn (-360, 0], and the worst crossing of a point counts. The bench fails where the loop gain is below unity at 10 Hz or above it at 1 GHz. ``pm_global_deg`` is the break at node B and ``pm_inner_deg`` the lower of the breaks at G3 and D1, each the worst over the points, and a comment line names the break, point and unity-gain frequency of each.

The points are codes 1, 8 and 31 with E1 at 2.5 V and 4.55 V and in the floor band, where codes 8 and 31 take 0.30 V, 0.36 to 0.50 V in 20 mV steps, 0.55 and 0.60 V, and code 1 takes 0.30 to 0.60 V in 50 mV steps. E1 is fed from a source set to the point's voltage less 20 I_DAC times 10 kohm, so OUT sits above E1 by the drop of S1. Every ac analysis solves its operating point again, which takes about 870 Newton iterations of this block from the kit's initial guess. The bench therefore first solves the operating point at code 8 with E1 at 0.40 V in an ngspice of its own and prints every net of the flat copy, then runs all points in a second ngspice with those voltages as nodesets, which brings an operating point in the floor band down to 10 to 20 iterations. Only the points at mid-swing and 4.55 V still fall back to gmin stepping. Each ac analysis saves only the two probe vectors it needs. ``loop.csv`` in the run folder holds every point's margins and unity-gain frequencies.

The return ratio at G3 is not minimum phase. With the OTA's tails at a sixteenth of I_DAC, at tt, code 31 and mid-swing, its phase rose from 0 to +240 degrees between 100 kHz and 40 MHz and it crossed unity near 92 MHz, so a margin read there alone does not prove stability (design review R8). The break at D1, the inputs of the OTA and the clamp, reads the same loop from the other side. Its return path runs through the global loop at low frequencies, so its phase starts near -180 degrees and the phase at 10 Hz is not judged, and it crosses unity at 0.6 to 2 MHz at codes 1 and 8. The bench prints the lower of the two.

Pulse bench
~~~~~~~~~~~

The pulse deck starts from the idle operating point, opens RET1 and RET2 at 5 us, drives the cathodic phase from 10 to 110 us, lowers RET2 0.5 us after DRV1 (design rule 1), drives the anodic phase from 210 to 310 us and closes RET2 again at 310.5 us. It runs this at codes 1, 3, 5 and 31, then again with each return pin 1 us after its drive pin at both phase starts (the gap run). The idle operating point is the settled state of the 2 ms period, because the 1.7 ms of idle discharge the load for 17 of its time constants. ``pulse_figures.py`` finds the phases from DRV1, DRV2 and RET2 in each run's ``wrdata`` file, integrates the current of the series sense source up to the middle of the interphase (Q1) and from there to RET2's rise (Q2), and prints the worst code of each figure.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``imbalance_pct``
     - 100 \|Q1 + Q2\| / Q1, the largest over the codes
   * - ``vmin_v``, ``vmax_v``
     - the lowest and highest voltage of E1 or E2 over the whole run, over the codes
   * - ``va_peak_v``
     - the highest voltage of node A, over the codes

The gap run prints the same figures with ``gap_`` in front. A run file that is missing, holds a line that is not numbers, lacks a column, or has no cathodic phase, anodic phase and RET2 rise in that order stops the script with an error, as does a Q1 that is not positive or a Q2 that is not negative.

Codestep bench
~~~~~~~~~~~~~~

The codestep deck starts idle at full scale, steps I_DAC to 0 at 5 us, opens the returns at 103 us and drives a cathodic phase from 105 to 205 us. ``code0_ua`` is the magnitude of the charge of that phase over 100 us. A second transient steps to one LSB (0.32 uA) and prints ``lsb_error_pct``, the phase's charge against 20 LSB times 100 us. The wait of 100 us is the one that ``blocks/stimulator/README.md`` asks of the controller.

Planted fault of the inner loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/faults/cc_removed.patch`` takes Cc out of the schematic and the sizes file, and its ``[[fault]]`` runs ``spec:phase_margin_inner/schematic`` at the eleven corners, where the inner margin falls to -122.5 deg. The same run gives a global margin of 77.3 deg or more, so the global row does not catch the fault and has no fault entry of its own.

Cross-checks
~~~~~~~~~~~~

* ``tests/test_stimulator_benches.py`` runs the dc deck at tt on the schematic and compares ``rout_mohm`` with the sizing code's r_o2 (1 + LG) with the substrate term (1428 Mohm) and ``compliance_v`` with the compliance budget (0.262 V), each within 25 %. ``signoff sim signoff/stimulator.toml dc --corner tt --schematic`` gave 1226 Mohm and 0.293 V.
* The same file compares the sizing code's node voltages at tt with an operating point of the schematic within 30 mV, and its OTA offset near VDD (3.20 mV) with D1 - OUT of an operating point of the schematic with E1 held at 4.75 V (3.45 mV), within 30 %.
* The same file compares ``gm_ua_per_v`` of the ripple transient at tt (0.307 uA/V) with a hand calculation, G_m2 (V_DD - V_B) + g_ds2 V_DD + j w C_OUT V_DD at 10 kHz (0.297 uA/V), within 10 %. G_m2 (0.522 mS), g_ds2 (1.57 uS) and M2's drain junction capacitance (61 fF) are read from the operating point, and node B's tracking of VDD, with the loop closed, from a small-signal run (V_DD - V_B is 3.4e-3 of V_DD). The two large terms nearly cancel, since the loop turns M2's output conductance into a gate drive of opposite sign, and what is left is the loop's error at 10 kHz.
* The compliance routine is compared with a single device and a closed-form circuit, below.
* ``tests/test_loop_bench.py`` runs the loop bench's probe and margin code on an ideal loop of two poles at 1 kHz and 100 kHz and a dc gain of 1000, with the gates' 1 pF counted at the driving node, in both orders of the poles. Both give the closed-form margin within 0.3 deg. The same loop with a right-half-plane zero at 1 MHz reads more than 10 deg lower, again as in closed form. The same file holds the split copy's operating point (B, G3, A, D1 and OUT at code 31 and mid-swing, tt) within 1 mV of the schematic's.
* ``tests/test_pulse_figures.py`` runs an ideal 200 uA source through the pulse bench's timing and load and finds Q1 and Q2 within 0.1 % of 200 uA times 100 us. It also holds the codestep bench's LSB current at tt within 0.5 % of an operating point of the schematic at code 1 with E1 held at 0.1 V, and the pulse bench's dip in the all-open state at tt within 25 % of the hand calculation C_ov V_T / C_E, the overlap capacitance of S3 on E1 times S3's threshold over every capacitance on E1, all read from an operating point with every switch open.

DC figures
~~~~~~~~~~

The dc deck sweeps E1, and with it V_OUT, from 2.3 V to the supply in steps of 50 mV and writes I_stim, the current out of the block, with ``wrdata dc.data istim``. The bench's post command ``blocks/stimulator/benches/dc_figures.py`` reads that file from the run folder and prints the three figures below, each taken against the voltage across the source, V_DD - V_OUT. Mid-swing is 2.5 V across the source unless ``--mid`` moves it, and I_stim at mid-swing is interpolated linearly between sweep points.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Definition
   * - ``compliance_v``
     - V
     - The voltage across the source at which I_stim first differs by 1 % from its mid-swing value, searched from mid-swing towards the supply and interpolated linearly between sweep points
   * - ``rout_mohm``
     - Mohm
     - The magnitude of dV/dI at mid-swing, from a least-squares slope over the sweep points within 0.1 V of mid-swing
   * - ``gout_ns``
     - nS
     - dI_stim / d(V_DD - V_OUT) from the same slope, signed, and positive for a source whose current grows with the voltage across it

The specification defines compliance by a fall of 1 %. The routine takes a deviation of 1 % in either direction, which can only raise the figure, so it is never more lenient than the specification. A window in which the current is exactly flat has no finite resistance, and ``rout_mohm`` is then printed as ``inf``, which signoff's parser does not take as a number. A flat window from a real circuit means that the sweep did not resolve the slope.

The output resistance is resolved from very small changes of current. At 200 uA and 100 Mohm, I_stim changes by 2 nA over the 0.2 V window, a relative change of 1e-5. The routine reads the file as ngspice writes it, with nine significant digits, which resolves 1 pA at 200 uA.

The routine prints no figure and exits with a non-zero status and a message when any of the following holds:

.. list-table::
   :header-rows: 1

   * - Condition
     - Note
   * - no supply is given
     - neither ``--vdd`` nor ``SIGNOFF_VDD``
   * - the file is missing or holds no sweep point
     - blank lines and lines starting with ``#`` are skipped
   * - a line does not parse
     - every line holds scale and value pairs that repeat one scale, as ``wrdata`` writes one or more vectors, and I_stim is the first value
   * - the sweep has fewer than 5 points, or V_OUT is not strictly monotonic
     - either direction of sweep is accepted
   * - mid-swing lies outside the sweep
     -
   * - I_stim is zero or negative at mid-swing
     - the current out of the block is positive
   * - I_stim is zero or negative at a point from the 1 % point to the far end of the sweep
     - below the 1 % point the current may reach zero
   * - fewer than 3 sweep points lie within 0.1 V of mid-swing
     - the window is widened by 1 uV so that points placed exactly 0.1 V away are kept despite rounding
   * - I_stim stays within 1 % of its mid-swing value down to the end of the sweep
     -

H-bridge
--------

The H-bridge connects the current source's output ``OUT`` to the electrodes. S1 and S2 are transmission gates from ``OUT`` to ``E1`` and ``E2``, S3 and S4 are nfets from ``E1`` and ``E2`` to ``VSS``, and S5 is the dump, an nfet from ``OUT`` to ``VSS``. The Hdl21 module ``stimulator_bridge`` holds the five switches and the gates that drive them. Every device is one finger of ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5`` with l = 0.5 um, every nfet body is on ``VSS`` and every pfet body is on ``VDD``. The module has 268 devices.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - OUT
     - analog
     - output of the current source
   * - E1, E2
     - analog
     - electrodes
   * - EN
     - digital in
     - low: dump closed
   * - DRV1, DRV2
     - digital in
     - high: S1 (or S2) closed
   * - RET1, RET2
     - digital in
     - high: S3 (or S4) closed
   * - DUMPB
     - digital out
     - high while the dump is open
   * - VDD
     - supply
     - 5.0 V
   * - VSS
     - supply
     - 0 V, the only substrate tie

Switches
~~~~~~~~

Each switch carries 200 uA with less than 25 mV across it (125 ohm) at every corner, with ``OUT`` anywhere from 0.02 V to 4.6 V for S1 and S2. The switches are sized for about 100 ohm at the worst corner, which leaves a fifth of the limit for the wiring and contacts of the layout, and no wider, because their junctions load ``OUT``, ``E1`` and ``E2``. The drop of a transmission gate peaks where its nfet cuts off, near ``OUT`` = 3.6 V at most corners and near 1.4 V at tt, ff and fs hot. The pfets therefore carry most of the width. Note that the drop at 0.02, 2.5 and 4.6 V alone stays below 16 mV and misses the peak, so the testbench sweeps ``OUT`` in 20 mV steps. ``switch_fingers`` returns the finger count that keeps a given on-resistance a finger within this margin.

.. list-table::
   :header-rows: 1

   * - Switch
     - Devices
     - Closed while
     - Worst drop at 200 uA (mV)
   * - S1
     - 2 nfets of 15 um and 5 pfets of 18 um, ``OUT`` to ``E1``
     - DRV1 or its delayed copy is high
     - 18.8 (ss hot, ``OUT`` = 3.64 V)
   * - S2
     - as S1, ``OUT`` to ``E2``
     - DRV2 or its delayed copy is high
     - 18.8 (ss hot, ``OUT`` = 3.64 V)
   * - S3
     - 2 nfets of 12 um, ``E1`` to ``VSS``
     - RET1 is high
     - 17.4 (ss hot)
   * - S4
     - 2 nfets of 12 um, ``E2`` to ``VSS``
     - RET2 is high
     - 17.4 (ss hot)
   * - S5
     - 2 nfets of 12 um, ``OUT`` to ``VSS``
     - the dump is not open (below)
     - 17.4 (ss hot, ``OUT`` near 17 mV)

Logic
~~~~~

The logic is built from inverters and two- and three-input NAND and NOR gates. The return switches follow RET1 and RET2 through two inverters. The last of them, and the drivers of the dump's gate and of the nfet gates of S1 and S2, pull down through one finger of 0.42/10 um, so these gates rise in a few ns but fall in about 20 ns. A switch that opens on a slow gate drains its channel charge to the side that is held (VSS, or OUT under the dump) while it still conducts, and what reaches a floating electrode is the charge of its overlap capacitance as the gate falls from V_T to 0. With the drivers of full strength, S3 and S4 opening together pulled both electrodes to -0.56 V at tt (design review R7), the dump opening at an anodic start pulled OUT and E2 to -0.24 V, and S1 or S2 opening at a phase end of code 1 pulled the electrode to -0.18 V (runs of the pulse deck at tt, one driver changed at a time). Each drive pin also feeds a chain of ``delay_stages`` inverters, whose output is the pin's delayed copy. A drive switch is closed while its pin or the delayed copy is high, so it closes one NOR and one driver after the pin rises and opens only after the chain's delay when the pin falls.

The dump is open while EN is high, exactly one drive pin is high, and that pin, its delayed copy and the gate of the opposite return switch are all high (DRV1 with S4, DRV2 with S3). At a phase start the dump therefore opens a chain delay after the drive switch has closed, and never before the opposite return switch's gate has risen, even when the controller raises RET after DRV. At a phase end it closes as soon as the drive pin falls, ahead of the drive switch. DUMPB is an inverter on the dump's gate.

With EN low the dump is closed whatever the other pins are, and the drive and return switches still follow their pins. With DRV1 and DRV2 both high, which the controller must never set, both drive switches close and the dump stays closed. ``OUT``, ``E1`` and ``E2`` are then tied together and held at ``VSS`` through the dump, so no current reaches the load.

.. list-table::
   :header-rows: 1

   * - State
     - EN
     - DRV1
     - DRV2
     - RET1
     - RET2
     - Closed
     - DUMPB
   * - off
     - 0
     - 0
     - 0
     - 1
     - 1
     - S3, S4, S5
     - 0
   * - idle
     - 1
     - 0
     - 0
     - 1
     - 1
     - S3, S4, S5
     - 0
   * - cathodic
     - 1
     - 1
     - 0
     - 0
     - 1
     - S1, S4
     - 1
   * - interphase
     - 1
     - 0
     - 0
     - 0
     - 0
     - S5
     - 0
   * - anodic
     - 1
     - 0
     - 1
     - 1
     - 0
     - S2, S3
     - 1
   * - EN low
     - 0
     - 1
     - 0
     - 0
     - 1
     - S1, S4, S5
     - 0
   * - drive before return
     - 1
     - 1
     - 0
     - 0
     - 0
     - S1, S5
     - 0
   * - both drives
     - 1
     - 1
     - 1
     - 0
     - 1
     - S1, S2, S4, S5
     - 0

An inverter of this length without wiring switches in about 50 ps, so the 48 stages alone delay the dump's opening by 2.4 to 3.2 ns over the corners. The slow pull-downs of the dump's and the switches' drivers add to both margins: in the table the dump opens 4.58 to 8.96 ns after the later of the drive and opposite return switches has closed, and a drive switch opens 7.75 to 14.24 ns after the dump has closed. The order holds at every corner because both paths are made of the same gates, and the layout's wiring will slow both of them.

Bridge sizes
~~~~~~~~~~~~

``bridge_module`` takes the ``[bridge]`` table of ``blocks/stimulator/sizes.toml``, which ``sizing.py`` writes, and refuses unknown and missing keys. Widths are in um a finger and must lie from 0.42 to 20 um, lengths are at least 0.5 um, counts are whole numbers of at least 1, and ``delay_stages`` must be even. The table holds the values below.

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Devices
   * - ``switch_l``
     - 0.5
     - every switch finger
   * - ``tg_n_w``, ``tg_n_fingers``
     - 15.0, 2
     - nfets of S1 and S2
   * - ``tg_p_w``, ``tg_p_fingers``
     - 18.0, 5
     - pfets of S1 and S2
   * - ``return_w``, ``return_fingers``
     - 12.0, 2
     - S3 and S4
   * - ``dump_w``, ``dump_fingers``
     - 12.0, 2
     - S5
   * - ``logic_l``
     - 0.5
     - every gate
   * - ``logic_n_w``, ``logic_p_w``
     - 1.0, 2.0
     - inverters, NAND and NOR gates
   * - ``driver_n_w``, ``driver_p_w``
     - 4.0, 8.0
     - the inverters on the switch gates, and the pull-ups of the slow drivers
   * - ``slow_pull_w``, ``slow_pull_l``
     - 0.42, 10.0
     - the pull-downs of the drivers of S3, S4, S5 and the nfet gates of S1 and S2
   * - ``delay_stages``
     - 48
     - inverters in each delay chain

Bridge testbench
~~~~~~~~~~~~~~~~

The testbench ``blocks/stimulator/benches/bridge.sp`` includes the module's netlist and a corner header from the combined model set, and ``run_bridge.py`` writes both and runs it with ngspice, two corners at a time. Each switch's drop is taken with 200 uA through it, S1 and S2 with ``OUT`` held and swept from 0.02 V to 4.6 V, and S3, S4 and S5 in the idle state. A transient on the 10 kohm and 10 nF load runs a cathodic phase, an anodic phase with RET1 rising with DRV2, and an anodic phase with RET1 raised 50 ns after DRV2. A switch is taken as closed or open when its gate crosses 2.5 V. For the start, the later of a transmission gate's two gates counts, and for the end the earlier.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``switch_drop_mv``
     - the greatest drop over S1 to S5
     - below 25
   * - ``start_order_ns``
     - the least, over the three starts, of the time from the later of the drive and opposite return switches closing to the dump opening
     - above 0
   * - ``start_drive_ns``, ``start_return_ns``
     - the same for the starts where the drive switch or the return switch closes last
     -
   * - ``end_order_ns``
     - the least, over the three ends, of the time from the dump closing to the drive switch opening
     - above 0
   * - ``dump_en_low_mv``
     - ``OUT`` with 200 uA into it, EN low and DRV1 and RET2 high
     - below 25
   * - ``dump_closed_min_v``
     - the lowest dump gate between the phases and over the 50 ns from DRV2 to RET1
     - above 4.5

The figures of every corner below are from ``.venv-hdl21/bin/python blocks/stimulator/benches/run_bridge.py`` on the sizes of this page. The ss corners take the high resistor and capacitor sets and the ff corners the low ones. Cold is -20 C and hot is 85 C, at 5.0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``switch_drop_mv``
     - ``start_drive_ns``
     - ``start_return_ns``
     - ``end_order_ns``
     - ``dump_en_low_mv``
     - ``dump_closed_min_v``
   * - tt, 27 C
     - 15.44
     - 8.10
     - 6.32
     - 10.29
     - 14.40
     - 4.99
   * - tt cold
     - 13.63
     - 6.80
     - 5.18
     - 8.58
     - 12.59
     - 4.99
   * - tt hot
     - 17.52
     - 9.80
     - 7.82
     - 12.58
     - 16.87
     - 4.99
   * - ss cold
     - 14.67
     - 7.70
     - 5.97
     - 9.73
     - 12.91
     - 4.99
   * - ss hot
     - 18.80
     - 11.09
     - 8.96
     - 14.24
     - 17.41
     - 4.99
   * - ff cold
     - 12.68
     - 6.18
     - 4.58
     - 7.75
     - 12.28
     - 4.99
   * - ff hot
     - 16.54
     - 8.85
     - 6.94
     - 11.33
     - 16.35
     - 4.99
   * - sf cold
     - 13.74
     - 6.61
     - 5.00
     - 8.29
     - 12.29
     - 4.99
   * - sf hot
     - 17.62
     - 9.53
     - 7.56
     - 12.13
     - 16.42
     - 4.99
   * - fs cold
     - 13.52
     - 7.01
     - 5.38
     - 8.91
     - 12.92
     - 4.99
   * - fs hot
     - 17.86
     - 10.10
     - 8.11
     - 13.09
     - 17.35
     - 4.99

``start_order_ns`` equals ``start_return_ns`` at every corner. When RET rises last, the dump opens five gates after the return switch's gate crosses 2.5 V, which is about 0.5 ns. One corner takes about 52 s of one thread, and the eleven corners take 5 min 21 s.

The tests run the module at tt through the states above and check every switch's gate and DUMPB. They compare ``start_drive_ns`` and ``end_order_ns`` with a second transient. They also compare the drop of S3 with a hand calculation from the finger's own operating point and model card (k' W/L (V_GS - V_T) at small V_DS in series with the model's R_DS and the diffusion), which reads 13.99 mV against 14.40 mV simulated.

Layout of the current source
----------------------------

The current source, everything of the schematic but the H-bridge, is the cell ``stimulator_source``. ``blocks/stimulator/layout.py`` draws it from the sizes file and the connection table that the schematic reads (``blocks/stimulator/connections.py``). Each table of the sizes file is drawn by the library's own generator and kept as the subcell ``stimulator_NAME``, at floorplan coordinates in the code, and ``make`` writes ``build/gds/stimulator_source.gds``, ``build/lef/stimulator_source.lef`` and ``build/netlist/stimulator_source.spice`` (the schematic's ``source_module``). ``doc/stimulator_source.png`` is the floorplan as drawn, written from the GDS by ``make pictures`` with ``gaumira/picture.py``.

.. image:: stimulator_source.png

Floorplan
~~~~~~~~~

The cells stand in five columns, each stacked from the bottom with 3 um between cells.

.. list-table::
   :header-rows: 1

   * - Column
     - Cells, from the bottom
   * - 1
     - M5, M4
   * - 2
     - M1 and M2 with CB over them, the OTA's nfet tail and its I_DAC reference, the V_CG foot, the OTA's floor
   * - 3
     - the M3 stack, the OTA's nfet and pfet pairs, the clamp pair, the OTA's pfet tails, MCG's replica, MCG, the bias branch cascode, the M4 cascode and MEN
   * - 4
     - the IBIAS mirror with Cc over it, the VC4 foot
   * - 5
     - the OTA's summing and folding mirrors, the clamp's sink, the VC4, V_CG and clamp diodes, the M4 cascode diode and the pfet bias copies

The choices and their reasons:

- D1 is short. M1's drain leaves the M1/M2 array on its right, which faces the third column, where the upper M3 device and the inputs of both OTA pairs and the clamp sit at the bottom, and Cc lies over the IBIAS mirror across the next channel. Every femtofarad on D1 adds to the phase-start charge and pulls in the load's right-half-plane zero.
- Node B is short and far from EN. It joins M1 and M2's gate trunk and CB's top plate on the left of the array to MCG, the M4 cascode and MEN in the third column with one met2 jumper above the array.
- MCG, its replica and the bias branch cascode, the copies of one device at matched drains, are stacked next to each other in one orientation. The two I_0 copies are units of the one IBIAS mirror.
- Every transistor lies within 15 um of a body tap of its type (latch-up rules LU.2 and LU.3). M1/M2 and M5 have their own rings, and every other primitive its tap strips under, between and over its rows, so each cell meets the rule alone. Every pfet cell's nwell holds its own ntap, and the cascodes of M4, whose bodies are on their sources, have wells of their own.
- CB lies over the M1/M2 array. Cc cannot lie there too, because the two plates with their dummy rings are 102 and 60 um wide against the array's 135 um, so it lies over the IBIAS mirror. Below each plate there is met1 and met2 only, and the bottom plate leaves on met3 and drops to met2 2.3 um beyond its edge (2.7 um from the capm), clear of the capm spacing rules.
- Each pin leaves its primitive on met2 into a channel on the side of its column (gates left, drains, sources and bodies right) and lands on a vertical met3 track of its net. A net in several channels is joined by horizontal met2 jumpers between the channels, placed at heights where no other met2 and no cell lies. IDAC and IBIAS run in a met2 band under the columns to pins on the left edge. VDD and VSS have met3 tracks 1.6 um wide and met4 straps 3 um wide under the band, with their pins on the left edge. OUT carries I_stim, so it has wide tracks too, its M2 trunk is tapped on every row, and its pin is on the bottom edge straight under M2's drain, so the 200 uA crosses no band and the OTA senses OUT where M2 delivers it.
- MEN's gate, on EN, is taken out on poly 3.5 um above its diffusion (``gate_reach``), and a VSS met2 strip crosses the poly between its drain and its gate contacts. EN rises from MEN's gate in a track of its own straight to the top edge, and no quiet jumper comes within 4 um below it, so no quiet net runs beside EN or crosses it (design review R11).

Every net of the block carries a label in the top cell on its first met3 track (B, G3, A, D1, M3M, VC4, VCG, VCL, X5, X6, Y4, Z4, Z4O and the rest), and the six ports (VDD, VSS, IDAC, IBIAS, EN, OUT) are pins. The LEF writer takes the ports by name, so the other labels name inner nets and become no pin.

Sign-off of the cell
~~~~~~~~~~~~~~~~~~~~

``signoff/stimulator.toml`` lists ``stimulator_source`` as a cell of its own, with its GDS, schematic, LEF and ``parasitics = "rc"``, so drc, lvs, pex and lef judge it. Its ``layout`` bench judges each subcell as its primitive (centroid, end dummies, rings or strips) and the whole cell for shields, with the tags of ``blocks/stimulator/stimulator_source.toml`` (``doc/checks.rst``), and compares its transistors with Magic's extraction. Two benches of the configuration are design runs on the cell's extraction, which no row reads, so ``signoff run`` leaves them out and ``signoff sim`` runs them: ``wiring`` prints the wiring capacitance of D1, B and G3 and of the whole cell (``blocks/stimulator/benches/wiring.py``, every piece ``NET__*`` counted as ``NET``), and ``source_op`` is the op deck on the cell alone, OUT held at mid-swing by a source. With wire resistance the extracted cell has about 45,000 nodes, and under signoff's ngspice its operating point starts with gmin stepping, which took 146 s at ss_cold with the default sparse solver and 37 s with ``.option klu`` in the deck, to the same digits.

Figures of the cell
~~~~~~~~~~~~~~~~~~~

``signoff run -j 6 signoff/stimulator.toml`` on a clean clone of commit 192a083 passed drc (the kit's KLayout deck and Magic's full rules), lvs (83 devices after parallel fingers merge, 32 nets, sizes compared), pex with wire resistance (5655 fF and 45,140 resistors) and lef on ``stimulator_source``, and its ``layout`` bench printed a centroid offset of 0 um, no row without end dummies among 59 rows, no open or untied ring or strip and no unshielded quiet run, with the same transistors by gate net as Magic's extraction.

In ``.ci/run`` on a clean clone of commit 1112fdb, held to 2 cores, the cell's drc took 13 s, lvs 5 s, pex 26 s and lef 1 s, and the stimulator configuration took 1773 s of the 2420 s of the whole run. The layout bench runs once a corner in about 3 s.

The cell is 600.33 by 160.56 um, 96,389 um2. The primitives' boxes add up to 51,730 um2 with 33,942 um2 of gate area (dummies included), and the two MIM arrays (11,358 um2) lie over them. The channels, jumpers, band and straps take the rest. ``blocks/stimulator/area.py`` gives each instance's utilisation, its gate area over its box, or its capm area for a MIM array (the GDS of commit 192a083). The M1/M2 array's figure matches the hand count of 56 gates (42 fingers and 14 dummies) of 10 by 16 um, 8960 um2.

.. list-table::
   :header-rows: 1

   * - Instance
     - Box (um2)
     - Gate or plate area (um2)
     - Utilisation
   * - cb
     - 7782
     - 6698
     - 86.1%
   * - cc
     - 3576
     - 2950
     - 82.5%
   * - clamp
     - 130
     - 24
     - 18.4%
   * - clamp_sink
     - 68
     - 6
     - 8.8%
   * - ibias
     - 8920
     - 3584
     - 40.2%
   * - m12
     - 12651
     - 8960
     - 70.8%
   * - m3_lower
     - 188
     - 80
     - 42.5%
   * - m3_upper
     - 188
     - 80
     - 42.5%
   * - m4
     - 2024
     - 1280
     - 63.2%
   * - m4_cascode
     - 106
     - 32
     - 30.2%
   * - m4_cascode_diode
     - 106
     - 32
     - 30.2%
   * - m5
     - 22515
     - 18432
     - 81.9%
   * - mcg
     - 117
     - 38
     - 32.8%
   * - mcg_bias
     - 117
     - 38
     - 32.8%
   * - mcg_replica
     - 212
     - 80
     - 37.7%
   * - men
     - 71
     - 4
     - 5.6%
   * - ota_down
     - 68
     - 6
     - 8.8%
   * - ota_floor
     - 232
     - 21
     - 9.1%
   * - ota_fold1
     - 68
     - 6
     - 8.8%
   * - ota_fold2
     - 68
     - 6
     - 8.8%
   * - ota_n
     - 130
     - 24
     - 18.4%
   * - ota_p
     - 130
     - 24
     - 18.4%
   * - ota_ptail
     - 776
     - 128
     - 16.5%
   * - ota_ref
     - 679
     - 384
     - 56.6%
   * - ota_sink
     - 68
     - 6
     - 8.8%
   * - ota_tail
     - 679
     - 384
     - 56.6%
   * - ota_up
     - 68
     - 6
     - 8.8%
   * - p0
     - 709
     - 192
     - 27.1%
   * - vc4_diode
     - 79
     - 16
     - 20.3%
   * - vc4_foot
     - 125
     - 12
     - 9.6%
   * - vcg_diode
     - 65
     - 8
     - 12.3%
   * - vcg_foot
     - 296
     - 32
     - 10.8%
   * - vcl_diode
     - 75
     - 16
     - 21.3%

The ``wiring`` bench on the extraction of commit 1112fdb (``signoff sim signoff/stimulator.toml wiring``) gives the wiring capacitance below. Its sum over the whole cell, 5654.95 fF, equals the figure of signoff's pex. The sizing code's figures are the devices' own capacitance, so the wiring adds to them.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
     - Sizing code's figure
     - Effect
   * - D1
     - 79.1
     - C_D1 of 97.8 fF (the OTA and clamp inputs and the drains), with Cc of 666 fF
     - the phase-start charge grows from 21.7 to 23.9 pC, 0.12 % of Q1 against the budget of 0.25 %, and the load's zero moves from 1.04 MHz to 0.94 MHz
   * - B
     - 584.4
     - 13.70 pF of M1 and M2 gates and CB of 2.26 pF
     - 3.7 % more on node B, which lowers the global unity gain by as much
   * - G3
     - 247.6
     - none
     - mostly Cc's bottom plate over the met1 and met2 of the IBIAS mirror (the plate alone extracts 16.5 fF in ``mim_cc``), a load on the OTA's output. The loop bench on the schematic with 250 fF from G3 and 80 fF from D1 to VSS added gave inner margins of 58.8, 50.7 and 52.1 deg at ss_cold, ff_hot and sf_hot, the worst now at the D1 break at code 8 (``signoff sim`` on a copy of the schematic netlist, not kept), against 51.92 to 56.82 deg without them

Before the jumpers, with every net taken through the band under the columns, D1 carried 98.9 fF.

``signoff sim signoff/stimulator.toml source_op`` at each corner, on the extraction of commit 1112fdb and with ``--schematic``, gives the figures below, with the node voltages of the extraction less the schematic's. The extraction's accuracy lies 0.056 to 0.073 % above the schematic's, and every node within 3.0 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - error_pct, schematic
     - error_pct, extracted
     - A (mV)
     - B (mV)
     - D1 (mV)
     - G3 (mV)
   * - tt
     - -0.0146
     - 0.0494
     - -0.9
     - -3.0
     - +0.2
     - +0.6
   * - tt cold
     - -0.0143
     - 0.0570
     - -0.9
     - -3.0
     - +0.2
     - +0.6
   * - tt hot
     - -0.0143
     - 0.0428
     - -0.9
     - -3.0
     - +0.2
     - +0.7
   * - ss cold
     - -0.0081
     - 0.0631
     - -0.9
     - -3.0
     - +0.1
     - +0.7
   * - ss hot
     - -0.0083
     - 0.0487
     - -0.8
     - -3.0
     - +0.0
     - +0.7
   * - ff cold
     - -0.0250
     - 0.0476
     - -1.0
     - -3.0
     - +0.1
     - +0.5
   * - ff hot
     - -0.0227
     - 0.0349
     - -1.0
     - -3.0
     - +0.2
     - +0.5
   * - sf cold
     - -0.0142
     - 0.0557
     - -0.9
     - -3.0
     - +0.2
     - +0.7
   * - sf hot
     - -0.0092
     - 0.0471
     - -0.9
     - -3.0
     - +0.1
     - +0.6
   * - fs cold
     - -0.0164
     - 0.0563
     - -0.9
     - -3.0
     - +0.1
     - +0.6
   * - fs hot
     - -0.0209
     - 0.0370
     - -0.9
     - -3.0
     - +0.2
     - +0.6

The shift of the accuracy comes mostly from the source wiring of the M1/M2 array. M1's two fingers sit in the middle of the array, where the source tracks carry the most current. At fs_hot their sources sat 0.13 mV below the mean of M2's 40 fingers, which at g_m / I_D of about 3.3 /V accounts for about 0.04 of the 0.058 % there (an ngspice run of the bench's deck with the source of each finger printed). Before OUT left at the bottom edge and the M2 trunk was tapped on every row, OUT's 200 uA crossed 375 um of the band to a pin on the left edge, D1 sat 23.5 mV above the schematic's and the accuracy 0.29 % above it at tt.
