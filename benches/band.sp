reimix conversion gain across the RF band
* ===========================================================================
* band.sp: conversion gain at 76, 77, 79 and 81 GHz
* ===========================================================================

.include cells/reimix.spice
.include benches/sources.spice

* ---------------------------------------------------------------------------
* Schedule
* ---------------------------------------------------------------------------
* One transient steps RF and LO together at t1, t2 and t3. The first window
* is 12 to 22 ns, once the input common-mode loop has settled from the LO-off
* operating point, and each later one starts tsettle after its step, when the
* IF envelope is within 0.01 dB of its final value. The last window ends the
* run at 61 ns. reimix/figures.py holds the same schedule.
.param tsettle=3n  twindow=10n
.param t1=22n
.param t2={t1+tsettle+twindow}
.param t3={t2+tsettle+twindow}

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Open-circuit amplitudes of 100 ohm sources: A = sqrt(8 R P)
.param arf30={sqrt(0.8*10**(-30/10))}
.param alo={sqrt(0.8*10**(-3/10))}

* RF, and the LO 100 MHz below it
.param frf0=76e9   frf1=77e9   frf2=79e9   frf3=81e9
.param flo0={frf0-100e6}  flo1={frf1-100e6}  flo2={frf2-100e6}  flo3={frf3-100e6}

* Phase in cycles at each step, so that neither source jumps
.param crf1={frf0*t1}
.param crf2={crf1+frf1*(t2-t1)}
.param crf3={crf2+frf2*(t3-t2)}
.param clo1={flo0*t1}
.param clo2={clo1+flo1*(t2-t1)}
.param clo3={clo2+flo2*(t3-t2)}

vcc      VCC    0      {vdd}
brf      rfs    0      v = arf30 * sin(2*pi*(time < t1 ? frf0*time :
+                          (time < t2 ? crf1 + frf1*(time-t1) :
+                          (time < t3 ? crf2 + frf2*(time-t2) : crf3 + frf3*(time-t3)))))
rrf      rfs    rfi    100
xbrf     rfi    RFP    RFN    balun
blo      los    0      v = alo * sin(2*pi*(time < t1 ? flo0*time :
+                          (time < t2 ? clo1 + flo1*(time-t1) :
+                          (time < t3 ? clo2 + flo2*(time-t2) : clo3 + flo3*(time-t3)))))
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
tran 0.35p 61n 0 0.35p
let quad_ma = 1e3*(i(l.xdut.xxfmr.l2a) - i(l.xdut.xxfmr.l2b))
wrdata band.txt v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn) quad_ma
.endc
.end
