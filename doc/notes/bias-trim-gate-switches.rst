Trim legs slow at slow_cold
===========================

The first trim legs were switched at their gates through transmission
gates. Near a gate voltage of 0.55 V those switches were subthreshold at
slow_cold, so a code change took microseconds to settle and the measured
steps were off by up to 257% (bench ``bias``).

The legs are now switched at their sources by PMOS switches, and every unit,
the master included, has the same switch so the drops cancel. Every code now
settles within the bench's 0.25 us steps, with a worst deviation from the
(6 + code)/10 law of 0.88% (bench ``bias``, slow_hot).
