Second operating point failed
=============================

Benches that run several transients in one deck (``band``, ``ifband``, and
the -40 dBm run of ``conversion``) first changed the sources with ``alter``
and ran the next transient at once. Its operating point then started from
the end of the previous run, and gmin and source stepping both failed
(bench ``band``, tt). The first operating point of every deck also needs
dynamic gmin stepping.

Each further run now starts with ``reset``, so every operating point starts
from the same state as the first. All four operating points of ``band``
then converged at tt, slow_hot, slow_cold and fast_cold.
