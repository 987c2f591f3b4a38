Netlists for tests/test_wiring.py. pieces.spice holds D1 and B in pieces, as an rc extraction names them. The sums that the tests expect, added from its capacitor cards: D1 carries 10 + 2.5 + 0.5 fF (the 3 fF between two of its own pieces counts nothing), B carries 100 + 150 + 0.5 fF, and all capacitors add up to 1266 fF.
