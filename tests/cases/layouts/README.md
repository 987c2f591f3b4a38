Small layouts for the tests of the layout checks, drawn by `tests/layouts.py`. Gates sit at fixed places. With l = 500 nm, gate i of a row has its left edge 500 + 1000 i nm along the row from its origin, so each centroid follows in closed form from the positions. Rows lie 8 um apart because each carries its own net buses. The layouts are not DRC clean and are never signed off.

| Case | Holds |
|---|---|
| `hand_centroid` | a [1, 1] mirror over rows of two widths, one of them vertical, whose centroids its comments work out from the gate positions |
| `hand_diffpair` | a [2, 2] differential pair with gates G1 and G2 over rows of two widths, and a tail row on TG and TS, whose centroids its comments work out from the gate positions |
| `pair` | a [1, 1] mirror in two horizontal rows, ABBA across the rows, with both centroids at one point |
| `pair_vertical` | the same pair in two vertical rows |
| `one_end_dummy` | a good row, then a row whose right end is a real gate |
| `private_drains` | a [1, 2] mirror whose second device has a drain net for each unit |
| `unit_private_drains` | a [1, 2] unit array with its dummy rows and unit-wide end columns, whose second weight has a drain net for each unit |
| `joined_rows` | two rows joined by a bridge of diffusion into one island, which is no row at all |
| `rings` | the pair inside three rings: one closed and tied, one with a gap of one grid step, one without a contact, as counted in the file |
| `shield_pair` | a quiet and a digital met1 wire 3.1 um apart, which the tests move to 2.9 um and onto other metals |
| `shield_between` | the pair 2.9 um apart with a grounded wire between them |
| `shield_count` | quiet and digital wires on three metals with the unshielded runs counted in the file |
