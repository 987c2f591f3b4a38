Inputs for the tests of the dc bench's figure routine (`blocks/stimulator/benches/dc_figures.py`). The `.data` files are sweeps in the format of ngspice's `wrdata`, V_OUT in V against I_stim in A, written by `generate.py` with a supply of 5 V. Each starts with a line that names its generator and what it holds, except `empty.data`, which must stay empty. Run `.venv/bin/python tests/cases/dc/generate.py` after changing the generator, and the tests compare every file with it.

| Case | Holds |
|---|---|
| `edge_inside`, `edge_outside` | 1.02 % and 0.98 % low at 0 V across, flat from 20 mV up |
| `fall`, `rise` | 2 % low (high) at 0 V across, flat from 1 V up, 1 % point at 0.5 V |
| `rise_then_fall`, `fall_then_rise` | a 2 % deviation crossing 1 % at 1.75 V across, then 4 % the other way crossing at 0.875 V |
| `flat` | 200 uA at every point |
| `descending`, `two_vectors` | `fall` swept from 5 V down, and with a second vector after a repeated scale |
| `resistance_rise`, `resistance_fall` | 200 uA plus (minus) (V_across - 2.5 V) / 50 Mohm, falling to zero below 0.5 V across |
| `window_three_points`, `window_two_points` | `fall` in 0.1 V steps from 0 V and from 0.05 V, so three and two points lie within 0.1 V of mid-swing |
| `five_points`, `four_points` | the fewest points that the routine takes, and one fewer |
| `empty`, `garbled_word`, `garbled_column`, `garbled_nan`, `two_vectors_scales_differ`, `non_monotonic`, `mid_outside`, `zero_at_mid`, `negative`, `sign_change` | sweeps that the routine must refuse |

`closed_form.sp` is the ideal 200 uA source behind 5 kohm (I = min(I0, V_across / R)), alone and with 100 Mohm across it, swept in 10 mV steps. Its 1 % points are 0.99 V and 0.99 (I0 + 2.5 V / 100 Mohm) / (1 / 5 kohm + 1 / 100 Mohm) across. `pfet_800_4.sp` is a pfet_g5v0d10v5 of eight 100/4 um fingers with its gate at the V_SG that a servoed copy finds for 200 uA at V_SD of 2.5 V. It writes a 50 mV sweep for the routine and measures the 1 % point of a 1 mV sweep with `meas ... when`.
