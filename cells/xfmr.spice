* ===========================================================================
* xfmr.spice: lumped k = 0.7 interstage transformer
* ===========================================================================

.subckt xfmr C1P C1N CT1 S1 S2 CT2

* ---------------------------------------------------------------------------
* Leads from the core's edge
* ---------------------------------------------------------------------------
* The core's ports sit on its top edge, with the transformer about 10 um
* above it. C1P, C1N, S1 and S2 each take 15 um of 2 um TopMetal1 (1 pH/um,
* 0.18 ohm at 77 GHz, 1.4 fF split over its ends). CT2 comes from the far
* side of the secondary, 90 um. The extraction of the core ends at its ports.
lc1p   C1P   c1p_r    15p
rc1p   c1p_r p1       0.18
lc1n   C1N   c1n_r    15p
rc1n   c1n_r p2       0.18
ls1    S1    s1_r     15p
rs1    s1_r  s1w      0.18
ls2    S2    s2_r     15p
rs2    s2_r  s2w      0.18
lct2   CT2   ct2_r    90p
rct2   ct2_r ct2w     0.8

* Lead capacitance goes to CT1, which sits on VCC and is an AC ground like
* the substrate, because the cell has no substrate port.
xcl1   C1P   CT1      cparasitic  c=0.7f
xcl2   p1    CT1      cparasitic  c=0.7f
xcl3   C1N   CT1      cparasitic  c=0.7f
xcl4   p2    CT1      cparasitic  c=0.7f
xcl5   S1    CT1      cparasitic  c=0.7f
xcl6   s1w   CT1      cparasitic  c=0.7f
xcl7   S2    CT1      cparasitic  c=0.7f
xcl8   s2w   CT1      cparasitic  c=0.7f
xcl9   CT2   CT1      cparasitic  c=4f
xcl10  ct2w  CT1      cparasitic  c=4f

* ---------------------------------------------------------------------------
* Primary, 216 pH differential
* ---------------------------------------------------------------------------
* Sized with the leads and the extracted core's port capacitance, which
* put the first 280 and 170 pH windings' peak near 70 GHz. Series R is
* 2 pi 77 GHz L / 12 for Q = 12.
l1a    p1   p1a     108p
r1a    p1a  CT1     4.35
l1b    CT1  p1b     108p
r1b    p1b  p2      4.35

* ---------------------------------------------------------------------------
* Secondary, 132 pH differential
* ---------------------------------------------------------------------------
l2a    s1w  s2a     66p
r2a    s2a  ct2w    2.66
l2b    ct2w s2b     66p
r2b    s2b  s2w     2.66

* ---------------------------------------------------------------------------
* Coupling, half to half only
* ---------------------------------------------------------------------------
ka     l1a  l2a     0.7
kb     l1b  l2b     0.7

.ends xfmr
