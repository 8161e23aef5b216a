* ===========================================================================
* xfmr.spice: lumped k = 0.7 interstage transformer
* ===========================================================================

.subckt xfmr C1P C1N CT1 S1 S2 CT2

* ---------------------------------------------------------------------------
* Primary, 280 pH differential
* ---------------------------------------------------------------------------
* series R = 2 pi 77 GHz L / 12 for Q = 12
l1a    C1P  p1a     140p
r1a    p1a  CT1     5.64
l1b    CT1  p1b     140p
r1b    p1b  C1N     5.64

* ---------------------------------------------------------------------------
* Secondary, 170 pH differential
* ---------------------------------------------------------------------------
l2a    S1   s2a     85p
r2a    s2a  CT2     3.43
l2b    CT2  s2b     85p
r2b    s2b  S2      3.43

* ---------------------------------------------------------------------------
* Coupling, half to half only
* ---------------------------------------------------------------------------
ka     l1a  l2a     0.7
kb     l1b  l2b     0.7

.ends xfmr
