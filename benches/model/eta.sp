* ===========================================================================
* eta.sp: quad switching efficiency, 77 GHz drive and 76 GHz LO
* ===========================================================================

* Open-circuit amplitude of a 100 ohm source: A = sqrt(8 R P)
.param fdrive=77e9  flo=76e9  idrive=100u  plo=-3
.param alo={sqrt(0.8*10**(plo/10))}

* ---------------------------------------------------------------------------
* Supplies, controls and ports
* ---------------------------------------------------------------------------
vcc      VCC    0      {vdd}
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

* RF source off, its 100 ohm still terminating the gm pair's bases
vrf      rfs    0      dc 0
rrf      rfs    rfi    100
xbrf     rfi    RFP    RFN    balun

vlo      los    0      dc 0 sin(0 {alo} {flo})
rlo      los    loi    100
xblo     loi    LOP    LON    balun

* Sinusoidal drive across the gm collectors, into C1P and out of C1N. The
* 1 GHz IF then has whole periods of every tone in 1 ns.
idrive   C1N    C1P    dc 0 sin(0 {idrive} {fdrive})

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
* Meters between the quad's collectors and the IF buffer
xcore    RFP RFN LOP LON C1P C1N S1 S2 CT2 QXP QXN VBQ IREF PD TRIM0 TRIM1 TRIM2
+        VBP VBN VCM VCC 0                             core
xxfmr    C1P C1N VCC S1 S2 CT2                         xfmr
vxp      XP     QXP    0
vxn      XN     QXN    0
xtia     XP XN IFP IFN VBQ VBP VBN VCM PD VCC 0        tia
cload    IFP    IFN    0.5p

.save i(vxp) i(vxn) i(l.xxfmr.l2a) i(l.xxfmr.l2b)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* eta settles about 3 ns after the LO starts, while the quad's base bias is
* still moving, so the windows are 2.5 to 3.5 ns and 3.5 to 4.5 ns.
* KLU runs this transient about a third faster with the same figures
* (doc/notes/bench-klu-solver.rst).
option klu
tran 0.35p 4.5n 0 0.35p
let if_side_a = (i(vxp) - i(vxn)) / 2
let secondary_side_a = (-i(l.xxfmr.l2a) - i(l.xxfmr.l2b)) / 2
wrdata eta.txt if_side_a secondary_side_a
.endc
.end
