# Stimulator output stage

The output stage sources a constant current into an electrode pair through an H-bridge. It sinks a reference current I_DAC at `IDAC` and delivers I_stim = n I_DAC with n = 20, so 10 uA in gives 200 uA out. The load is 10 kohm in series with 10 nF. A biphasic pulse drives E1 to E2 for 100 us, leaves the electrodes open for 100 us, then drives E2 to E1 for 100 us, with a period of 2 ms. The circuit is the two-loop source of *A Least-Voltage Drop High Output Resistance Current Source for Neural Stimulation*, Section IV, and its device names follow that paper.

M1 carries one twentieth of M2's current, and an OTA holds M1's drain (D1) at OUT, so the ratio holds in saturation and in triode. M1's current passes through M3 into node A, where the M5 sink draws 1.25 I_DAC and MCG delivers I_b = 0.25 I_DAC from node B. Node B is high impedance and drives the gates of M1 and M2, which closes the global loop and sets I_stim/n = I_DAC at equilibrium.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 5.0 V |
| VSS | supply | 0 V, the only substrate tie |
| IDAC | analog in | reference current I_DAC, sunk by the block |
| IBIAS | analog in | 5 uA for the cascode bias, I_0 and the floor of the OTA bias, sunk by the block |
| E1, E2 | analog out | electrodes |
| EN | digital in | low: node B pulled to VDD, output off, dump closed |
| DRV1, DRV2 | digital in | high: OUT drives E1 (or E2), never both high |
| RET1, RET2 | digital in | high: E1 (or E2) returns to VSS |

## Devices

| Device | Type | Role |
|---|---|---|
| M1, M2 | pfet `mirror`, ratio [1, 20], units of 20/16 um | M2 drives OUT and M1 carries I_stim/n, in common centroid with end dummies |
| M3 | two stacked nfets | takes M1's current from D1 into node A, lower gate (G3) driven by the OTA |
| OTA | complementary input pairs | holds D1 equal to OUT over 0 to 5 V |
| Cc | `mim_array` | Miller compensation of the inner loop, from G3 to D1 |
| M5 | nfet mirror, ratio [4, 5, 1], units of 16/16 um or more | input branch for I_DAC, sink of 1.25 I_DAC at node A, bias branch of 0.25 I_DAC |
| MCG | nfet, with a replica in the input branch | common-gate stage from node A to node B, gate at V_CG |
| M4 | cascoded pfet | active load of node B, carries I_b |
| I_0 | nfet and pfet copies of IBIAS | about 0.5 uA sunk at node A and sourced into node B |
| MEN | pfet | pulls node B to VDD when EN is low |
| S1 to S5 | transmission gates and nfets | drive, return and dump switches, under 25 mV at 200 uA |
| logic | 5 V gates | switch drive and dump ordering |

## Switching sequence

| State | EN | DRV1 | DRV2 | RET1 | RET2 | OUT to | E1 | E2 |
|---|---|---|---|---|---|---|---|---|
| off | 0 | 0 | 0 | 1 | 1 | dump | VSS | VSS |
| idle | 1 | 0 | 0 | 1 | 1 | dump | VSS | VSS |
| all open | 1 | 0 | 0 | 0 | 0 | dump | open | open |
| cathodic | 1 | 1 | 0 | 0 | 1 | E1 | OUT | VSS |
| interphase | 1 | 0 | 0 | 0 | 0 | dump | open | open |
| anodic | 1 | 0 | 1 | 1 | 0 | E2 | VSS | OUT |

Both phases start from the all-open state: the idle discharge ends with RET1 and RET2 low before DRV1 rises, as the interphase does before DRV2 rises. Between phases the source output is steered into the dump, so both loops stay closed. The controller sets the order of the drive and return pins, and that order is part of the interface.

## Code steps

The controller may change the DAC code during idle, and a phase must then wait for node B to settle. Runs of the codestep deck at tt with the wait changed gave 1.05, 0.78, 0.49, 0.31 and 0.19 uA in a phase that starts 10, 20, 50, 100 and 200 us after a step from full scale to code 0. After a step from full scale to one LSB, a phase that starts 50 or 100 us later is not yet within 0.1 % of its settled current. The interface asks for 100 us between a code step and the next phase, and the codestep bench waits exactly that at every corner.

## Design rules

1. **Phase end.** The dump closes, then the drive switch opens, and the return switch opens at least 0.5 us later. Opening the return switch first lets the 2 V on the load capacitor push the other electrode about 1 V below VSS. The pulse bench prints the lowest electrode voltage over the whole pulse, and `electrode_min_voltage` holds it above -0.3 V.
2. **Phase start.** The drive switch closes while the dump still holds OUT, and the dump opens only after a drive switch and the opposite return switch have both closed (dump open = DRV1 and RET2, or DRV2 and RET1). A dump that follows the drive pins alone leaves M2's 200 uA without a return path until the controller closes the return switch. OUT and E2 then reach VDD in about 0.1 us, E1 rides 2 V higher and forward-biases the junction of its drive switch, and the load can see up to 0.7 mA when RET1 closes. The pulse bench is also run with a 1 us gap from DRV to RET and prints the highest electrode voltage, which a row of the project's own (outside the locked specification) holds at or below 5.3 V.
3. **I_0 bias.** A fixed I_0 of about 0.5 uA from IBIAS is sunk at node A and a matched copy is sourced into node B. It cancels at node A like I_b and keeps MCG biased when I_DAC is zero or steps down, so node B never floats. `code0_current` holds the output below 1 uA at code 0.
4. **M3 stacked.** M3 is two stacked nfets, the upper gate biased so that each sees about half of V(D1) - V(A). The impact-ionisation current of M3 leaves D1 without reaching node A, and its slope appears at the output multiplied by n. The sizing code counts n dI_sub/dV_OUT of M3 and MCG in the output resistance.
5. **Cc from G3 to D1.** The inner loop has two high-impedance nodes (the OTA output and D1), so Cc is a Miller capacitor from G3 to D1. A capacitor from the OTA output to ground cannot give 45 degrees.
6. **Phase-start charge.** 20 (C_D1 dV_D1 + Cc dV_Cc) stays at or below 0.25 % of Q1, which is 50 pC. During the dump the OTA's reference input is switched to a fixed level near 0.4 V, so the OTA output does not rest at a rail.
7. **Global loop with the real load.** With the 10 kohm load, D1 follows OUT, and charging C_D1 + Cc takes current from node A. This puts a right-half-plane zero in the global loop at 1/(2 pi n R (C_D1 + Cc)), and sizing keeps f_u below one third of it. With D1 moving 1.6 V at a phase start, rule 6 allows 1.6 pF, which puts the zero at 0.51 MHz, so f_u of 2 MHz needs C_D1 + Cc of 0.13 pF or less, or else a lower f_u with CB at node B. The loop bench feeds OUT from its bias source through 10 kohm, because a source holding OUT hides the zero.
8. **Inner loop at low codes.** M3 carries I_DAC, so its gm falls more than tenfold from code 31 to code 1, and with a fixed OTA bias a 60 degree margin at full scale falls to about -50 degrees. The OTA's bias therefore follows I_DAC above a small floor from IBIAS, so that its gm scales with M3's. The loop bench runs at the I_DAC of codes 1, 8 and 31 (0.32, 2.6 and 10 uA) and at OUT of 0.4 V, mid-swing and 4.55 V, and reports the worst margin. `lsb_error_pct` of the codestep bench is held by a row of the project's own.
9. **Reference clamp.** The OTA's reference follows max(OUT, V_clamp), with V_clamp above the floor of D1 at every corner and code, in a phase and in the dump alike. A clamp pair compares D1 with V_clamp and takes G3 over from the OTA when D1 falls to V_clamp, so the inner loop keeps its gain while OUT sits below the floor and the global loop does not ring there (design review R4).
10. **Low codes.** Below code 6 OUT never leaves the floor in the anodic phase, and the clamp keeps G3 off its rail for the whole phase (R5). M1 and M2 then differ in V_SD by up to V_clamp, and the sizing code counts that error in the accuracy budget at codes 1 to 31.
11. **All-open phase start.** Both phases start from the all-open state. Before a cathodic phase RET1 and RET2 open, exactly as they are open before the anodic phase, so a controller's skew between a drive pin and its return pin costs both phases the same charge and cancels in the imbalance (R6).
