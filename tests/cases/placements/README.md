Each file here is a placement that must build. `make` draws them with the sweep points, `signoff/primitives.toml` signs them off, and `tests/placed.py` lists the grid, parting dummies and drains facing dummies that each must give.
