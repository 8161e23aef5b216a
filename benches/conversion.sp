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
.param alo={sqrt(0.8*10**(plo/10))}

vcc      VCC    0      {vdd}
vrf      rfs    0      dc 0 sin(0 {arf30} {frf})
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

.save v(ifp) v(ifn) v(rfp) v(rfn) i(vcc) v(xdut.xp) v(xdut.xn) v(xdut.vbq)
+ i(l.xdut.xxfmr.l2a) i(l.xdut.xxfmr.l2b) i(l.xdut.xxfmr.l1a) i(l.xdut.xxfmr.l1b)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* -30 dBm, the rated level
tran 0.25p 15n 0 0.25p
let quad_ma = 1e3*(i(l.xdut.xxfmr.l2a) - i(l.xdut.xxfmr.l2b))
wrdata conversion30.txt v(ifp) v(ifn) v(rfp) v(rfn) i(vcc) v(xdut.xp) v(xdut.xn) v(xdut.vbq) quad_ma

* -40 dBm, to show the -30 dBm gain is not compressed
reset
alter @vrf[sin] = [ 0 8.9443e-3 77e9 ]
tran 0.25p 15n 0 0.25p
wrdata conversion40.txt v(ifp) v(ifn) v(rfp) v(rfn)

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

* supply current with PD asserted and the LO running
alterparam code = 4
alterparam pd = 1
reset
tran 0.25p 2n 0 0.25p
wrdata powerdown.txt i(vcc)
.endc
.end
