reimix input common-mode loop after a current step
* ===========================================================================
* cmstep.sp: input common-mode loop recovery from a current step
* ===========================================================================

.include cells/reimix.spice
.include benches/sources.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Open-circuit amplitude of a 100 ohm source: A = sqrt(8 R P)
.param flo=76.9e9
.param alo={sqrt(0.8*10**(-3/10))}

vcc      VCC    0      {vdd}
* The RF source is off, its 100 ohm still terminating the port, because a
* -30 dBm tone puts a 200 MHz ripple of about 80 uA on the quad current.
vrf      rfs    0      dc 0
rrf      rfs    rfi    100
xbrf     rfi    RFP    RFN    balun
vlo      los    0      dc 0 sin(0 {alo} {flo})
rlo      los    loi    100
xblo     loi    LOP    LON    balun
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

* ---------------------------------------------------------------------------
* Common-mode step
* ---------------------------------------------------------------------------
* 100 uA into each of XP and XN from 14 ns, once the loop has settled from
* the LO-off operating point at the slow corners, through the hierarchy. The
* same step is written in reimix/figures.py.
ixp      0      xdut.xp   dc 0 pulse(0 100u 14n 50p 50p 1 2)
ixn      0      xdut.xn   dc 0 pulse(0 100u 14n 50p 50p 1 2)

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
xdut     RFP RFN LOP LON IFP IFN IREF PD TRIM0 TRIM1 TRIM2 VCC 0  reimix
cload    IFP    IFN    0.5p

.save v(xdut.xp) v(xdut.xn) v(xdut.vbq) v(ifp) v(ifn)
+ i(l.xdut.xxfmr.l2a) i(l.xdut.xxfmr.l2b)
+ @n.xdut.xtia.xcore.xrfp.nr1[ibody] @n.xdut.xtia.xcore.xrfn.nr1[ibody]

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* KLU runs this transient about a third faster with the same figures
* (doc/notes/bench-klu-solver.rst).
option klu
tran 0.35p 28n 0 0.35p
let quad_ma = 1e3*(i(l.xdut.xxfmr.l2a) - i(l.xdut.xxfmr.l2b))
let feed_ma = -1e3*(@n.xdut.xtia.xcore.xrfp.nr1[ibody] + @n.xdut.xtia.xcore.xrfn.nr1[ibody])
wrdata cmstep.txt v(xdut.xp) v(xdut.xn) v(xdut.vbq) v(ifp) v(ifn) quad_ma feed_ma
.endc
.end
