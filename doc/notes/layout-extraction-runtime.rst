Extracted core five times slower
================================

The first conversion run with the extracted core (``signoff sim`` of a copy
of the mixer configuration with the core's layout key, tt) had used 19.5 CPU
minutes when it was stopped, where the schematic took 3.2 minutes. A 1 ns
transient of the whole mixer took 86 s of simulation with Magic's netlist
against 16 s with the schematic.

Magic lists every gate stripe of a drawn MOS as a device of its own. The
bias cell's wide mirrors and trim legs became over 200 PSP instances in
place of 37, and each is evaluated at every time step.

``layout/reduce.py`` now merges fingers that share their gate, bulk and
length and join the same two nets into one device with ng fingers, keeps
each npn13G2 apart for its own mismatch draw, and drops devices with every
terminal on one net. ``make extract`` writes the reduced netlist, and the
mixer configuration names it as the core's extraction, which signoff matches
against the schematic before every run. All of Magic's capacitors are kept.
The same 1 ns transient then took 20 s.
