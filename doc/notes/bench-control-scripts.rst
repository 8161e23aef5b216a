Bench control scripts that ran nothing
======================================

Two benches failed in their ngspice control sections before any figure was
taken. In ``ifband`` and ``band`` the file name ``ifband$ifmhz.txt`` was read
as a variable named ``ifmhz.txt``, so no waveform was written (bench
``ifband``, tt). In ``noise`` a ``.save`` line that listed only the
transient's nodes left the noise analyses with nothing to save, so they
stopped with "no data saved".

The file names are now written ``ifband{$ifmhz}.txt`` and ``band{$rf}.txt``.
The noise bench has no ``.save`` line, and its transient saves its own four
nodes with a ``save`` command after ``reset``.
