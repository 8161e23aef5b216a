reimix conversion gain across the IF band
* ===========================================================================
* ifband.sp: conversion gain at 100 and 500 MHz IF
* ===========================================================================

.include cells/reimix.spice
.include benches/sources.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Open-circuit amplitudes of 100 ohm sources: A = sqrt(8 R P)
.param frf=77e9  flo=76.9e9
.param arf30={sqrt(0.8*10**(-30/10))}
.param alo={sqrt(0.8*10**(-3/10))}

vcc      VCC    0      {vdd}
vrf      rfs    0      dc 0 sin(0 {arf30} {frf})
rrf      rfs    rfi    100
xbrf     rfi    RFP    RFN    balun
vlo      los    0      dc 0 sin(0 {alo} {flo})
rlo      los    loi    100
xblo     loi    LOP    LON    balun
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
xdut     RFP RFN LOP LON IFP IFN IREF PD TRIM0 TRIM1 TRIM2 VCC 0  reimix
cload    IFP    IFN    0.5p

.save v(ifp) v(ifn) v(rfp) v(rfn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* RF fixed at 77 GHz, LO moved
foreach ifmhz 100 500
  reset
  let flo = 77e9 - $ifmhz*1e6
  alter @vlo[sin] = [ 0 0.63317 $&flo ]
  tran 0.25p 15n 0 0.25p
  wrdata ifband{$ifmhz}.txt v(ifp) v(ifn) v(rfp) v(rfn)
end
.endc
.end
