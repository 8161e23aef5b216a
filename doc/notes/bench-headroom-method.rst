Headroom bench
==============

Bench ``headroom`` (benches/headroom.sp, figures from reimix/headroom.py)
runs the mixer on the extracted core with the LO at -3 dBm and 76.9 GHz and
the RF at -30 dBm and 77 GHz, both through the bench baluns. It starts from
the operating point and runs a transient to 10 ns, when the input
common-mode loop has settled (doc/notes/bench-window-loop-settling.rst),
and reads every MOS at eight instants an eighth of an LO period apart. The
transient uses a 1 ps step limit, since it reads bias levels and no
spectrum. A run took 1.7 CPU minutes at tt, 1.2 at slow_hot, 2.0 at
slow_cold and 2.4 at fast_cold. A 2 ps limit saved nothing at fast_cold,
since the integration error already sets the step there.

At each instant ngspice's ``stop when time = T`` halts the transient exactly
at T, ``show all : ids vds vdss vsat`` prints every device's operating
point, and ``resume`` continues. PSP's ``vsat`` is VDS less VDSAT in the
n-channel sense, positive when the device is saturated, for NMOS and PMOS
alike and whichever terminal the netlist names the drain. The figure of a
device is its smallest ``vsat`` over the eight instants. The values do
change between instants: at tt the feeds' margin moves by 3 mV over an LO
period, with the LO ripple on XP and XN, and the bias cell's by under
0.3 mV. A run whose instants all print the same values fails.

1. Device names
---------------

The extraction renumbers the core's devices. The post script reads the
run's own netlist, finds each extracted MOS in the core and matches it to
the schematic device of cells/bias.spice, cells/quad.spice or
cells/gm_stage.spice with the same type, length, gate, bulk and pair of
drain and source nets, drain and source in either order. A net inside a
cell instance is named as Magic names it (``xbias_mirror_gate``), and a net
that the schematic does not name matches any net, so that the width decides.
The TIA is a schematic and keeps its names. A device that matches no
schematic device or more than one, or two devices on one schematic device,
fail the bench.

2. Counted devices
------------------

Every MOS carrying more than 1 uA at any instant counts, except the
switches and logic listed with their reasons in the table ``EXEMPT`` of
reimix/headroom.py.

.. list-table:: Devices left out
   :header-rows: 1

   * - Block
     - Devices
     - Reason
   * - bias
     - xsw, xswb, xsw0, xsw1, xsw2
     - trim switches, in triode when on
   * - bias
     - xip0 to xip2, xin0 to xin2, xpip, xpin, xscp, xscn
     - trim and power-down inverters
   * - bias
     - xsbg, xsbn, xsbp, xsgt, xsfd
     - power-down switches
   * - bias
     - xk, xkc, xks
     - start-up kick
   * - tia
     - xmpi, xmni, xmoq, xmoc, xmom, xmod, xmof1, xmof2
     - power-down inverter and switches

The bench prints the worst margin as ``margin_mv``, the worst of each block
(``margin_bias_mv``, ``margin_tia_mv``), the number of counted devices, and
the worst device's name on a line of its own. Every counted device's margin
is written to ``headroom_devices.txt`` in the run folder.

3. Failures met while building it
---------------------------------

ngspice's table form of ``show`` cuts device names to 21 characters, so
``n.xdut.xtia.xcore.xmof2.nsg13_lv_pmos`` printed as
``n.xdut.xtia.xcore.xmo``, the same as four other devices. The deck sets
``altshow``, which heads each device with its whole name. ``show psp103va``,
which would list only the PSP devices, printed "No matching instances or
models" after a stopped transient, so the deck shows every device and the
script reads the kit's MOS alone.

The eight instants were first read in a foreach loop around ``resume``. At
slow_cold ngspice then wrote the third print-out under a garbled file name,
and at fast_cold it stopped with "malloc(): unaligned fastbin chunk
detected" after the second instant. The deck now writes the eight blocks
out, and both corners ran through. At the slow corners and fast_cold the
first stop is reported as "doAnalyses: Too many iterations without
convergence" in place of "pause requested". The message is left over from
the operating point's gmin stepping, and the point itself is accepted: its
values continue those of the later instants, which repeat every half LO
period.

Later the stops moved to the first time point past each instant ('time >'),
each deleted before the next is set, because stops exactly on the instants
made the resumed transient fail with a negative time step at slow_cold and
ngspice twice ended with a segmentation fault after the run (note
bench-ngspice-crashes). The post now accepts instants that span one LO
period less one sample and less the deck's 1 ps step.
