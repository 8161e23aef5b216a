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
* Dummies
* ---------------------------------------------------------------------------
* One at each end of both drawn rows, every terminal on VEE so that LVS
* drops them
xqd1   VEE VEE VEE  VEE  npn13G2  Nx=1
xqd2   VEE VEE VEE  VEE  npn13G2  Nx=1
xqd3   VEE VEE VEE  VEE  npn13G2  Nx=1
xqd4   VEE VEE VEE  VEE  npn13G2  Nx=1

.ends quad
