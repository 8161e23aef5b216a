Power-down current read below zero
==================================

A whole run of ``.ci/run`` with the extracted core gave a supply current of
-0.006 uA with PD asserted at slow_cold (bench ``conversion``). The figure
was the mean of the supply current over 1 to 2 ns of a transient with the LO
running.

At slow_cold the real leakage is a few nA, while the LO's charging currents
reach the supply through the core's capacitance. A window of 1 ns holds no
whole number of LO periods, and the integration error at reltol = 1e-3 is a
few nA of either sign.

The row powerdown_current now reads the supply current from the operating
point with PD asserted, which is the sum of the leakage paths. The
transient with the LO running is kept as the printed figure pd_lo_ua, read
over 77 whole LO periods. At slow_cold the two gave 0.0022 uA and 0.0039 uA
(``signoff sim signoff/reimix.toml conversion --corner slow_cold``).
