Bench trials compared across changing cells
===========================================

The first trials of the simulator options and of the stepped sources were
compared between separate runs made while the TIA and bias cells were being
changed in the same work tree. Each run read the cells as they stood when it
started, so the gain at tt moved between runs for reasons that had nothing to
do with the trial. A conversion run with reltol = 1e-3 gave 13.32 dB on the
committed cells, while a run with behavioural sources and the same options
gave 10.92 dB on cells edited after that run (bench ``conversion``
transient only, tt, schematic). The ``cells.spice`` of the trial runs showed
three different sets of cells.

Every comparison of two bench settings is now made on one frozen copy of the
committed cells, and the two runs are checked to carry the same
``cells.spice``. A comparison within one run, such as the gain of a window
against its step time, is not affected.
