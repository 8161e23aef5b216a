Transimpedance low with 200 ohm feedback
========================================

With RF of 200 ohm the transimpedance came out near 100 ohm. The NMOS pair
reached only 13 to 20 mS at 1.5 mA, so the loop gain was 3 to 4 and the
direct path through RF cut the transimpedance further.

The pair is now 200u/0.13u and RF is 260 ohm, which gives 168 ohm at 100 MHz
and 0.07 dB of droop to 500 MHz (bench ``tia_zt``, tt).

RF is now rsil of the same nominal value, and Z_T at 100 MHz is 154 ohm at
tt, 217 ohm at slow_hot and 104 ohm at fast_cold (bench ``tia_loop``).
