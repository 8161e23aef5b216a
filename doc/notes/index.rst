Design notes
============

Each note records one design failure met while the mixer was built, with its
cause and its fix. Each figure comes from the bench and corner named beside
it. The notes whose names begin with layout or xfmr, and those that say so,
used the extracted core. The others used the schematic, and the earlier ones
were taken before any layout was drawn. Only bench-klu-solver,
bench-window-loop-settling, bench-transistor-run-windows and
compression-fast-cold name the behavioural model or its bench, and they
were written after the model was built.

The TIA's transimpedance bench ``tia_zt`` named in two notes was later
merged into ``tia_loop``, which now prints the same figures.
