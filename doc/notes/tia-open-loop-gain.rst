Open-loop gain short of 10 with saturated loads
==============================================

With the feeds and the loads widened into saturation (loads 1536u/0.25u on
VBP) and the amplifier otherwise unchanged, bench ``tia_loop`` read an
open-loop gain at 100 MHz of 5.8 at tt and 5.5 at slow_hot, against a target
of 10. The input pair (200u/0.13u) alone has a gds of 1.4 mS beside its gm
of 18 mS, and the 1 pF that the 0.5 pF differential load puts on each side
adds 0.63 mS at 100 MHz. A wider and longer pair (800u/0.5u) reached 7.8 and
6.4, and ideal current-source loads 9.0 at slow_hot (runs outside the
project on a copy of the bench deck).

Three changes raised it. The output common-mode loop drives the load gates,
so the loads carry only the pair's current and the sinks with their
conductance are gone (7.4 at tt, 6.4 at slow_hot). A cross-coupled NMOS pair
at the outputs cancels part of the output conductance (24u/0.25u on a
0.3 mA tail). The pair is 480u/0.25u and Cf is 11 by 11 um, which keeps the
differential loop's margin above 61 degrees. Bench ``tia_loop`` now reads
10.7 to 20.2 over the nine corners, lowest at slow_devices_fast_passives.

The cross-coupled pair's gm grows at -40 C, where the DC open-loop gain
reaches about 85 (slow_cold). That is still short of full cancellation, so
the amplifier cannot latch.

With the resistor feeds of note tia-resistor-feeds the feedback network loads the output harder, and the cross-coupled pair became 32u/0.25u on a 0.48 mA tail.
