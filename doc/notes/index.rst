Design notes
============

Each note records one design failure met while the mixer was built, with its
cause and its fix. Every figure in these notes comes from a simulation of the
schematic, from the bench and corner named beside it. No layout was
extracted and no behavioural model existed when they were taken.

The TIA's transimpedance bench ``tia_zt`` named in two notes was later
merged into ``tia_loop``, which now prints the same figures.
