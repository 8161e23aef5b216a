Stepped sources with phases in radians
======================================

The first test of a source that steps its frequency within one transient
computed each segment's starting phase in ``.param`` lines as
``2*pi*f*t``. The numparam expressions of ngspice have no ``pi``, and the
deck stopped with "Formula() error" before the operating point (a deck of
one source and one resistor, no kit).

The phases are now kept in cycles in the ``.param`` lines, and only the
behavioural sources multiply by ``2*pi``, which they know.
