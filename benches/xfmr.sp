reimix interstage transformer current transfer
* ===========================================================================
* xfmr.sp: transformer current transfer into the quad
* ===========================================================================

.include cells/reimix.spice
.include benches/sources.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
vcc      VCC    0      {vdd}
* RF source off, its 100 ohm still terminating the gm pair's bases
vrf      rfs    0      dc 0
rrf      rfs    rfi    100
xbrf     rfi    RFP    RFN    balun
vlo      los    0      dc 0
rlo      los    loi    100
xblo     loi    lobp   lobn   balun
* DC blocks let ilo hold Q3 and Q6 on at the running current
cblop    lobp   LOP    10p
cblon    lobn   LON    10p
rlobp    lobp   0      1meg
rlobn    lobn   0      1meg
ilo      LON    LOP    dc 190u
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

* Differential drive across the gm collectors, 1 A into C1P and out of C1N,
* so the gm pair's own output capacitance stays in parallel with it
idrive   xdut.c1n  xdut.c1p  dc 0 ac 1

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
xdut     RFP RFN LOP LON IFP IFN IREF PD TRIM0 TRIM1 TRIM2 VCC 0  reimix
cload    IFP    IFN    0.5p

.save i(l.xdut.xxfmr.l2a) i(l.xdut.xxfmr.l2b)

.control
* The secondary current enters the quad at S1 against l2a's direction and at
* S2 along l2b's.
ac lin 6 76e9 81e9
let t = mag(-i(l.xdut.xxfmr.l2a) - i(l.xdut.xxfmr.l2b)) / 2
let t76 = t[0]
let t77 = t[1]
let t79 = t[3]
let t81 = t[5]
compose picked values $&t76 $&t77 $&t79 $&t81
let spread = db(vecmax(picked) / vecmin(picked))
echo "t76 = $&t76"
echo "t77 = $&t77"
echo "t79 = $&t79"
echo "t81 = $&t81"
echo "t_spread_db = $&spread"
.endc
.end
