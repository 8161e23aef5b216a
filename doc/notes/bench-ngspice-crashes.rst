ngspice ending with a segmentation fault
=======================================

The whole CI run of revision afe0a54 failed because the model bench's IF
buffer deck (benches/model/tia.sp) at slow_hot ended with status -11, a
segmentation fault; the same deck, run again here by ``signoff sim
signoff/reimix.toml model --corner slow_hot``, ended normally and gave the
same figures as before. Later, bench ``headroom`` ended with status -11 at
slow_hot and at slow_cold after writing all eight of its print-outs, and
once at slow_cold its transient stopped with a negative time step right
after its first stop at 10 ns.

valgrind on the model's IF buffer deck (SPARSE solver, ngspice 45) reported
104 invalid reads and writes of freed memory, all just after ngspice's
dynamic gmin stepping of the operating point completed. The same check on
the operating point of bench ``cmstep`` (KLU) reported none. So the crash
comes from ngspice, not from a deck, and strikes where freed memory happens
to be reused.

The headroom deck now stops at the first time point past each instant and
deletes each stop before it sets the next, instead of stopping exactly on
the instants (note bench-headroom-method), and the four runs made after
the change (slow_cold twice, slow_hot and tt) ended normally. The model
decks were not changed; if the crash comes back there, the decks that do
not run .noise can take KLU, whose operating point showed no invalid access.
