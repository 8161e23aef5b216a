Operating point fails with KLU
==============================

The benches start every transient from an operating point solved with
KLU (gear, reltol 1e-3). Three forms of the bias cell gave an operating
point that failed with KLU while the default solver found it, each at one
or two corners of the whole mixer (extracted core or schematic, outside
the project):

- Trim legs of 80u/1u units, and a replica master of four units, at slow
  MOS, 1.14 V and -40 C. In the first iterations from zero the legs drive
  VBG so hard that the gm pair's self-heating returns NaN. With 80u/1.5u
  units and a master of two units the operating point converges at every
  sign-off and crossed corner, at the cost of margin: the legs keep 53 mV
  above VDSAT at slow_cold instead of 70 mV.
- A PMOS switch in the follower's drain, with a 0.5u NMOS holding that
  drain low in power-down, at slow MOS, 1.14 V and -40 C. The follower now
  drains into VCC and leaks about 2 uA in power-down at ff and 125 C.
- Nodes left floating between open switches in power-down (the master's
  cascode drain, the replica bias), at the same corner and at ff, 1.14 V
  and 125 C. 0.5u switches now hold them.

The operating points of the whole mixer, running and in power-down, now
converge with KLU at the four sign-off and five crossed corners, with the
extracted core (reltol 1e-3) and with the schematic (reltol 1e-4). With
the TIA of 1040u feeds they converge with the extracted core, but with
the schematic the running point fails at slow_hot and the power-down point
at ff, 1.14 V and 125 C.
