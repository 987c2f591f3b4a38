The 5-bit current DAC. Not built yet; signoff/pending lists its rows.
