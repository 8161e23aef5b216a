* ===========================================================================
* quad.spice: npn switching quad
* ===========================================================================

.subckt quad LOP LON S1 S2 XP XN VBQ VEE

* ---------------------------------------------------------------------------
* Switching pairs
* ---------------------------------------------------------------------------
* Nx = 1 switches 1 mA near its fT peak with the least LO load
xq3    XP  LOP S1  VEE  npn13G2  Nx=1
xq4    XN  LON S1  VEE  npn13G2  Nx=1
xq5    XP  LON S2  VEE  npn13G2  Nx=1
xq6    XN  LOP S2  VEE  npn13G2  Nx=1

* ---------------------------------------------------------------------------
* LO base bias
* ---------------------------------------------------------------------------
* 1.3 kohm keeps the LO balun's drive and isolates VBQ from the LO
xrbq1  VBQ LOP VEE      rppd     w=0.5u   l=2.3u
xrbq2  VBQ LON VEE      rppd     w=0.5u   l=2.3u

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
xcw1   LOP VEE          cparasitic  c=8f
xcw2   LON VEE          cparasitic  c=8f
xcw3   S1  VEE          cparasitic  c=5f
xcw4   S2  VEE          cparasitic  c=5f
xcw5   XP  VEE          cparasitic  c=10f
xcw6   XN  VEE          cparasitic  c=10f

.ends quad
