Power-down current without the reference pin
============================================

The row powerdown_current read the supply current of VCC alone. In
power-down the bias cell keeps IREF on its master mirror, so the bench's
100 uA reference source still flows into the mixer, ten times the 10 uA of
the row, and the figure did not show it.

The conversion bench now reads the current into the IREF pin from a
zero-volt meter ``viref`` in series with the bench's reference source, and
prints pd_ua and pd_lo_ua as that current plus the current of VCC. The
first run gave no figure ("no such vector i(v.xctl.viref)"), because the
deck's save list holds for the operating point with PD asserted as well,
and the meter is now on that list.

With the meter added to the reference source and the bias cell as it is,
pd_ua reads 100.03 uA at tt, 100.43 uA at slow_hot, 100.00 uA at
slow_cold and 100.04 uA at fast_cold (bench ``conversion``, extracted core).
The row therefore fails, and stands in signoff/pending, until PD opens the
reference path and the bench's reference source gets the compliance of the
chip's mirror that it stands for.
