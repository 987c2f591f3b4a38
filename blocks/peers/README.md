The simple cascode and op-amp regulated cascode peer sources. Not built yet; signoff/pending lists them.
