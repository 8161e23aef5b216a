* ===========================================================================
* tia.sp: IF buffer transimpedance and DC transfer, one pair on
* ===========================================================================

* AC sweep, one point at f_if unless the runner sets a band
.param if_start=100e6  if_stop=100e6  if_per_decade=1
.csparam if_start={if_start}
.csparam if_stop={if_stop}
.csparam if_per_decade={if_per_decade}

* ---------------------------------------------------------------------------
* Supplies, controls and ports
* ---------------------------------------------------------------------------
vcc      VCC    0      {vdd}
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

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

* Differential current into XP and out of XN
iif      XN     XP     dc 0 ac 1

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
xcore    RFP RFN LOP LON C1P C1N S1 S2 CT2 XP XN VBQ IREF PD TRIM0 TRIM1 TRIM2
+        VBP VBN VCM VCC 0                             core
xxfmr    C1P C1N VCC S1 S2 CT2                         xfmr
xtia     XP XN IFP IFN VBQ VBP VBN VCM PD VCC 0        tia
cload    IFP    IFN    0.5p

.save v(ifp) v(ifn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* ---------------------------------------------------------------------------
* Transimpedance at f_if or over a band
* ---------------------------------------------------------------------------
ac dec $&if_per_decade $&if_start $&if_stop
let z_t_ohm = mag(v(ifp) - v(ifn))
print z_t_ohm > tia_ac.txt
wrdata tia_sweep.txt z_t_ohm
destroy all

* ---------------------------------------------------------------------------
* DC curve, far enough to clip
* ---------------------------------------------------------------------------
* Each half starts from the operating point at zero and follows the curve
* outwards, because at fast_cold the point at -6 mA alone converges only
* through ngspice's transient fallback. That fallback still serves the steep
* part near 1.7 mA at fast_cold, where a 2 uA sweep agrees within 4 mV.
dc iif 0 6m 20u
let v_out_v = v(ifp) - v(ifn)
wrdata tia_rising.txt v_out_v
destroy all

dc iif 0 -6m -20u
let v_out_v = v(ifp) - v(ifn)
wrdata tia_falling.txt v_out_v
.endc
.end
