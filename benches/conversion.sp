reimix conversion gain at 77 GHz
* ===========================================================================
* conversion.sp: conversion gain, DC power and bias over the window
* ===========================================================================

.include cells/reimix.spice
.include benches/sources.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Open-circuit amplitudes of 100 ohm sources: A = sqrt(8 R P)
.param frf=77e9  flo=76.9e9
.param code=4  pd=0  plo=-3
.param arf30={sqrt(0.8*10**(-30/10))}
.param arf40={sqrt(0.8*10**(-40/10))}
.param alo={sqrt(0.8*10**(plo/10))}

* The windows are 12 to 22 ns, once the input common-mode loop has settled
* from the LO-off operating point, and 25 to 35 ns. RF steps down to -40 dBm
* at t40, on a whole RF period. reimix/figures.py holds the same schedule.
.param t40=22n

vcc      VCC    0      {vdd}
brf      rfs    0      v = (time < t40 ? arf30 : arf40) * sin(2*pi*frf*time)
rrf      rfs    rfi    100
xbrf     rfi    RFP    RFN    balun
vlo      los    0      dc 0 sin(0 {alo} {flo})
rlo      los    loi    100
xblo     loi    LOP    LON    balun
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code={code} pd={pd}

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
xdut     RFP RFN LOP LON IFP IFN IREF PD TRIM0 TRIM1 TRIM2 VCC 0  reimix
cload    IFP    IFN    0.5p

.save v(ifp) v(ifn) v(rfp) v(rfn) i(vcc) v(xdut.xp) v(xdut.xn) v(xdut.vbq) v(lop) v(lon)
+ i(l.xdut.xxfmr.l2a) i(l.xdut.xxfmr.l2b) i(l.xdut.xxfmr.l1a) i(l.xdut.xxfmr.l1b)
+ @n.xdut.xtia.xcore.xrfp.nr1[ibody] @n.xdut.xtia.xcore.xrfn.nr1[ibody]
+ i(v.xctl.viref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* -30 dBm, the rated level, then -40 dBm to show it is not compressed
* KLU runs this transient about a third faster with the same figures
* (doc/notes/bench-klu-solver.rst).
option klu
tran 0.35p 35n 0 0.35p
let quad_ma = 1e3*(i(l.xdut.xxfmr.l2a) - i(l.xdut.xxfmr.l2b))
let feed_ma = -1e3*(@n.xdut.xtia.xcore.xrfp.nr1[ibody] + @n.xdut.xtia.xcore.xrfn.nr1[ibody])
wrdata conversion.txt v(ifp) v(ifn) v(rfp) v(rfn) i(vcc) v(xdut.xp) v(xdut.xn) v(xdut.vbq) v(lop) v(lon) quad_ma feed_ma

* ---------------------------------------------------------------------------
* Trim law and power-down
* ---------------------------------------------------------------------------
* gm-stage currents from the primary windings at each code, LO off
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  reset
  op
  print i(l.xdut.xxfmr.l1a) i(l.xdut.xxfmr.l1b) > trim{$code}.txt
end

* Current of VCC and into the IREF pin with PD asserted, from the operating
* point, and again with the LO running. The transient's mean carries the
* integration error of the LO's charging currents, a few nA of either sign,
* so the row reads the operating point.
alterparam code = 4
alterparam pd = 1
reset
op
print i(vcc) i(v.xctl.viref) > powerdown_op.txt
tran 0.35p 2.1n 0 0.35p
wrdata powerdown.txt i(vcc) i(v.xctl.viref)
.endc
.end
