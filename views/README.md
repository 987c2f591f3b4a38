Committed LEF and SPICE views for hand-over. None is committed yet; signoff/pending lists them.
