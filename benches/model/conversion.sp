* ===========================================================================
* conversion.sp: transistor conversion gain at -30 dBm
* ===========================================================================

* Open-circuit amplitudes of 100 ohm sources: A = sqrt(8 R P)
.param frf=77e9  flo=76.9e9  prf=-30  plo=-3
.param arf={sqrt(0.8*10**(prf/10))}
.param alo={sqrt(0.8*10**(plo/10))}

* ---------------------------------------------------------------------------
* Supplies, controls and ports
* ---------------------------------------------------------------------------
vcc      VCC    0      {vdd}
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

vrf      rfs    0      dc 0 sin(0 {arf} {frf})
rrf      rfs    rfi    100
xbrf     rfi    RFP    RFN    balun
vlo      los    0      dc 0 sin(0 {alo} {flo})
rlo      los    loi    100
xblo     loi    LOP    LON    balun

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
* The meters between the quad's collectors and the IF buffer carry the
* quad's IF current, which is recorded to check the model, never fitted.
xcore    RFP RFN LOP LON C1P C1N S1 S2 CT2 QXP QXN VBQ IREF PD TRIM0 TRIM1 TRIM2
+        VBP VBN VCM VCC 0                             core
xxfmr    C1P C1N VCC S1 S2 CT2                         xfmr
vxp      XP     QXP    0
vxn      XN     QXN    0
xtia     XP XN IFP IFN VBQ VBP VBN VCM PD VCC 0        tia
cload    IFP    IFN    0.5p

.save v(ifp) v(ifn) v(rfp) v(rfn) v(xp) v(xn) i(vxp) i(vxn) i(l.xxfmr.l2a) i(l.xxfmr.l2b)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* KLU runs this transient about a third faster with the same figures
* (doc/notes/bench-klu-solver.rst). The gain is read from 12 to 22 ns, as in
* the mixer's conversion bench, once the input loop has settled from the
* LO-off operating point (reimix/figures.py).
option klu
tran 0.35p 22n 0 0.35p
let if_side_a = (i(vxp) - i(vxn)) / 2
let secondary_side_a = (-i(l.xxfmr.l2a) - i(l.xxfmr.l2b)) / 2
let quad_ma = 1e3*(i(l.xxfmr.l2a) - i(l.xxfmr.l2b))
wrdata conversion.txt v(ifp) v(ifn) v(rfp) v(rfn) v(xp) v(xn) if_side_a secondary_side_a quad_ma
.endc
.end
