Master with the pin at its drain: operating point fails at slow_cold
====================================================================

A master that takes IREF at its own drain would hold the pin at the
sinks' level, 0.2 to 0.33 V, and give the bench's reference mirror 0.8 V
of compliance at every corner. It was tried with the same follower, a
common-gate device that carries a fixed fraction of the master current to
the follower's gate, and a start-up device on the pin. The pin then sat
at 0.21 to 0.33 V and the reference mirror delivered 99.7 to 100.4 uA at
every corner. The operating point of the whole mixer failed at slow_cold,
at the slow MOS, 1.14 V and -40 C corner, or both, in most of the sizings
tried, and a change of one device's width moved a sizing from failing to
passing and back (gear, reltol 1e-3, outside the project). Because every
bench starts from an operating point, this master was not taken, and the
bench's reference mirror keeps 0.2 V at slow_cold (note "Bench reference
mirror drifting after release").
