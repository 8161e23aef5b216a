reimix conversion gain across the IF band
* ===========================================================================
* ifband.sp: conversion gain at 100 and 500 MHz IF
* ===========================================================================

.include cells/reimix.spice
.include benches/sources.spice

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* The LO steps from 76.9 to 76.5 GHz at t1. The 100 MHz window is 12 to
* 22 ns, once the input common-mode loop has settled from the LO-off
* operating point, and the 500 MHz window, one 2 ns period, starts 3 ns after
* the step and ends the run. reimix/figures.py holds the same schedule.
.param t1=22n

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Open-circuit amplitudes of 100 ohm sources: A = sqrt(8 R P)
.param frf=77e9
.param arf30={sqrt(0.8*10**(-30/10))}
.param alo={sqrt(0.8*10**(-3/10))}

* LO phase in cycles at the step, so that the source does not jump
.param flo0={frf-100e6}  flo1={frf-500e6}
.param clo1={flo0*t1}

vcc      VCC    0      {vdd}
vrf      rfs    0      dc 0 sin(0 {arf30} {frf})
rrf      rfs    rfi    100
xbrf     rfi    RFP    RFN    balun
blo      los    0      v = alo * sin(2*pi*(time < t1 ? flo0*time : clo1 + flo1*(time-t1)))
rlo      los    loi    100
xblo     loi    LOP    LON    balun
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
xdut     RFP RFN LOP LON IFP IFN IREF PD TRIM0 TRIM1 TRIM2 VCC 0  reimix
cload    IFP    IFN    0.5p

.save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn)
+ i(l.xdut.xxfmr.l2a) i(l.xdut.xxfmr.l2b)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* KLU runs this transient about a third faster with the same figures
* (doc/notes/bench-klu-solver.rst).
option klu
tran 0.35p 27n 0 0.35p
let quad_ma = 1e3*(i(l.xdut.xxfmr.l2a) - i(l.xdut.xxfmr.l2b))
wrdata ifband.txt v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn) quad_ma
.endc
.end
