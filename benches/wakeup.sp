reimix wake-up from power-down with the LO running
* ===========================================================================
* wakeup.sp: bias lines, loops and quad current after PD release
* ===========================================================================

.include cells/reimix.spice
.include benches/sources.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* The operating point is the power-down state, because PD starts high.
.param flo=76.9e9  plo=-3
.param alo={sqrt(0.8*10**(plo/10))}

vcc      VCC    0      {vdd}
vrf      rfs    0      dc 0
rrf      rfs    rfi    100
xbrf     rfi    RFP    RFN    balun
vlo      los    0      dc 0 sin(0 {alo} {flo})
rlo      los    loi    100
xblo     loi    LOP    LON    balun
* The controls' own PD output is left on a spare node, and PD is driven below.
xctl     IREF   pd_idle TRIM0 TRIM1 TRIM2  controls  code=4 pd=0
vpd      pds    0      pwl(0 {vdd} 1n {vdd} 1.05n 0)
rpd      pds    PD     1k

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
xdut     RFP RFN LOP LON IFP IFN IREF PD TRIM0 TRIM1 TRIM2 VCC 0  reimix
cload    IFP    IFN    0.5p

.save v(ifp) v(ifn) v(xdut.xp) v(xdut.xn) v(xdut.vbq) v(xdut.vbp) v(xdut.vbn)
+ v(xdut.vcm) v(xdut.xcore.vbg) i(l.xdut.xxfmr.l2a) i(l.xdut.xxfmr.l2b)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* KLU runs this transient about a third faster with the same figures
* (doc/notes/bench-klu-solver.rst).
option klu
tran 0.35p 60n 0 0.35p
let quad_ma = 1e3*(i(l.xdut.xxfmr.l2a) - i(l.xdut.xxfmr.l2b))
wrdata wakeup.txt v(xdut.xcore.vbg) v(xdut.vbp) v(xdut.vbn) v(xdut.vcm) v(xdut.vbq) v(ifp) v(ifn) v(xdut.xp) v(xdut.xn) quad_ma
.endc
.end
