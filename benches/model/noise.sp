* ===========================================================================
* noise.sp: RF path and IF buffer noise from .noise, one pair on
* ===========================================================================

* RF frequency of the noise point
.param f_noise=77e9
.csparam f_noise={f_noise}

* ---------------------------------------------------------------------------
* Supplies, controls and ports
* ---------------------------------------------------------------------------
vcc      VCC    0      {vdd}
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

* noiseless, so inoise is the mixer's own
vrf      rfs    0      dc 0 ac 1
rrf      rfs    rfi    100    noisy=0
xbrf     rfi    RFP    RFN    balun

* DC blocks let ilo hold Q3 and Q6 on at the running current. 190 uA across
* the 1.3 kohm base resistors moves the bases by 0.25 V.
vlo      los    0      dc 0
rlo      los    loi    100
xblo     loi    lobp   lobn   balun
cblop    lobp   LOP    10p
cblon    lobn   LON    10p
rlobp    lobp   0      1meg
rlobn    lobn   0      1meg
ilo      LON    LOP    dc 190u

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
xcore    RFP RFN LOP LON C1P C1N S1 S2 CT2 XP XN VBQ IREF PD TRIM0 TRIM1 TRIM2
+        VBP VBN VCM VCC 0                             core
xxfmr    C1P C1N VCC S1 S2 CT2                         xfmr
xtia     XP XN IFP IFN VBQ VBP VBN VCM PD VCC 0        tia
cload    IFP    IFN    0.5p

.control
option numdgt=12

* RF path into the held-on pair's collectors
noise v(xp, xn) vrf lin 1 $&f_noise $&f_noise 1
print all > noise_rf.txt
destroy all

* IF buffer at f_if, with each device's share
noise v(ifp, ifn) vrf lin 1 100e6 100e6 1
print all > noise_if.txt
.endc
.end
