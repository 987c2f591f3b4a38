Each file here is a cell whose parameters the generators must refuse. `tests/refused.py` lists the message that each one must give.

A placement that is refused ends its message with the changes of `fingers` or `pattern` that would build, each found by planning it. A change of `fingers` keeps the device, so it comes with the `w` that keeps `w` times `fingers`, on the 5 nm grid and at least 0.42 um. The nearest finger count that builds is named, or both where one below and one above are equally near, and of two such counts only the one that keeps the total exactly where just one does. A `w` that keeps the total exactly is named where the count has one. Otherwise the `w` nearest on the grid is named, which keeps the total within half a grid step (2.5 nm) a finger, and the message then gives the new total, for example `fingers = 2 with w = 0.505 (w times fingers 1.01 um, not 1.005 um)`. Where no finger count keeps the total this way, the message says `no finger count that keeps w times fingers at ... um builds` and names only patterns. A refusal that concerns the letters of a pattern names only patterns.

Every row lies between two tap bars or strips, whose contacts run along their centre lines. Magic's latch-up rules (LU.2, LU.3) require every diffusion to lie within 15 um of the centre of a tap contact, measured as a square, so the centre lines of the two taps of a row may be at most 30 um apart. The widest `w` is those 30 um less half of each tap (0.41 um together), the track channel under the diffusion and the gate heads and straps over it. A cell with a `w` above it is refused, with a change of `fingers` that keeps `w` times `fingers`, as above.

| Rows | Tracks, straps | Widest w (um) |
|---|---|---|
| mirror or unit array of n devices | n + 1, 1 | 27.33 for n = 1, 26.81 for 2, 26.29 for 3, and 0.52 less for each further device |
| diffpair | 3, 2 | 26.38 |
| diffpair tail | 2, 1 | 27.33 (the pair's rows set the limit) |

A MIM array whose ratio has two odd counts is told to double every count with half the plate, which keeps each capacitor's plate area, or, where neither side halves to 1.0 um or more on the grid, that no ratio keeps it.

`tests/test_plan.py` plans every advised change and checks the width that it keeps, and `tests/test_mim.py` does the same for the plate area.
