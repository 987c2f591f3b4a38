Planted faults: patches that a fault run applies to a copy of the project. None is written yet; they are listed in signoff/pending.
