Tone amplitude low on a linear interpolant
==========================================

The first tone measurement integrated the linear interpolant of the
waveform. At 40 points per period it read 0.25% low, because a piecewise
linear signal attenuates a tone by about sinc^2 of half the phase step.

The tone is now the exact integral of a cubic spline through the samples,
within about 3e-6 of the amplitude on jittered steps (pytest
``tests/test_spectrum.py``).
