Planted faults: patches that a fault run applies to a copy of the project. Each names its check in the [[fault]] entries of signoff/NAME.toml; the faults not written yet are listed in signoff/pending.
