Reference source with compliance on the present bias cell
=========================================================

A bench reference source with the compliance of a chip's mirror (a 400u/4u
PMOS mirror from the source's own rail, fed by an ideal 100 uA into its
diode, with the output gate driven through a unity buffer) was put into
``controls`` ahead of the bias cell that opens the reference path in
power-down. The whole ``.ci/run`` on revision 7fcb79c, in a fresh clone,
then failed in two benches:

- ``wakeup`` at slow_hot gave no value. Its deck starts from the power-down
  operating point, and ngspice stopped with "Transient op failed, timestep
  too small". In power-down the present bias cell still sinks the reference
  on its master, so the mirror's output had no reason to leave saturation,
  but the operating point with the buffered gate did not converge.
- ``headroom`` gave no value at any corner, because its post script maps
  every MOS of the run to a block of the mixer and refused the source's own
  devices (``xmrd`` in subcircuit ``controls``).

The same run moved the worst feed error of ``tia_loop`` at slow_cold from
2.3% to 4.1%, because the mirror's output current depends on the IREF pin's
level there.

The ideal source was put back, with the zero-volt meter ``viref`` in series,
so that the power-down figure still counts the current into the IREF pin.
The compliant source belongs with the bias cell that opens the reference
path, and the headroom bench must then leave the bench's own devices out.
Until then the row powerdown_current stands in signoff/pending.

The whole ``.ci/run`` on revision b74196f, with the meter inside every
bench's ``controls``, then lost the operating point of the model's eta deck
at tt ("Timestep too small" at a gm device), so model_agreement gave no
value there. The meter now sits in ``metered_controls``, which only the
conversion deck takes, and every other deck has the reference source of the
signed-off revision again. That change was checked with a short deck of
the meter alone, not with a whole run.
