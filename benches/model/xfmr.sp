* ===========================================================================
* xfmr.sp: transformer current transfer into the quad at f_rf
* ===========================================================================

* AC sweep, one point at f_rf unless the runner sets a band
.param rf_start=77e9  rf_stop=77e9  rf_points=1
.csparam rf_start={rf_start}
.csparam rf_stop={rf_stop}
.csparam rf_points={rf_points}

* ---------------------------------------------------------------------------
* Supplies, controls and ports
* ---------------------------------------------------------------------------
vcc      VCC    0      {vdd}
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

* RF source off, its 100 ohm still terminating the gm pair's bases
vrf      rfs    0      dc 0
rrf      rfs    rfi    100
xbrf     rfi    RFP    RFN    balun

* DC blocks let ilo hold Q3 and Q6 on at the running current.
vlo      los    0      dc 0
rlo      los    loi    100
xblo     loi    lobp   lobn   balun
cblop    lobp   LOP    10p
cblon    lobn   LON    10p
rlobp    lobp   0      1meg
rlobn    lobn   0      1meg
ilo      LON    LOP    dc 190u

* Differential drive across the gm collectors, 1 A into C1P and out of C1N,
* in parallel with the gm pair's own output capacitance
idrive   C1N    C1P    dc 0 ac 1

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
xcore    RFP RFN LOP LON C1P C1N S1 S2 CT2 XP XN VBQ IREF PD TRIM0 TRIM1 TRIM2
+        VBP VBN VCM VCC 0                             core
xxfmr    C1P C1N VCC S1 S2 CT2                         xfmr
xtia     XP XN IFP IFN VBQ VBP VBN VCM PD VCC 0        tia
cload    IFP    IFN    0.5p

.save i(l.xxfmr.l2a) i(l.xxfmr.l2b)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* The secondary current enters the quad at S1 against l2a's direction and at
* S2 along l2b's.
ac lin $&rf_points $&rf_start $&rf_stop
let t = mag(-i(l.xxfmr.l2a) - i(l.xxfmr.l2b)) / 2
print t > xfmr_ac.txt
wrdata xfmr_sweep.txt t
.endc
.end
