* ===========================================================================
* gm.sp: gm-stage transconductance and large-signal curve
* ===========================================================================

* AC sweep, one point at f_rf unless the runner sets a band
.param rf_start=77e9  rf_stop=77e9  rf_points=1
.csparam rf_start={rf_start}
.csparam rf_stop={rf_stop}
.csparam rf_points={rf_points}

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------
vcc      VCC    0      {vdd}
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

* ---------------------------------------------------------------------------
* RF drive
* ---------------------------------------------------------------------------
* The balun is a DC short, so vdiff in series with its secondary sets
* v(RFP) - v(RFN) in the DC sweep and is a short in the AC run.
vrf      rfs    0      dc 0 ac 1
rrf      rfs    rfi    100
xbrf     rfi    RFP    bal_n  balun
vdiff    bal_n  RFN    dc 0

* ---------------------------------------------------------------------------
* Collectors and quad
* ---------------------------------------------------------------------------
* Meters hold the collectors on VCC, an AC short.
vc1p     VCC    C1P    0
vc1n     VCC    C1N    0

* VBQ on VEE keeps the quad off. The secondary halves return S1 and S2 to
* CT2, and XP and XN sit on VCC.
vbq      VBQ    0      0
rhalf1   S1     CT2    1
rhalf2   S2     CT2    1

xcore    RFP RFN LOP LON C1P C1N S1 S2 CT2 VCC VCC VBQ IREF PD TRIM0 TRIM1 TRIM2
+        VBP VBN VCM VCC 0                             core

.save v(rfp) v(rfn) i(vc1p) i(vc1n)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* ---------------------------------------------------------------------------
* Small signal at f_rf or over a band
* ---------------------------------------------------------------------------
ac lin $&rf_points $&rf_start $&rf_stop
let v_pins = v(rfp) - v(rfn)
let i_side = (i(vc1p) - i(vc1n)) / 2
let g_m_s = mag(i_side / v_pins)
let input_ratio = mag(v_pins)
print g_m_s input_ratio > gm_ac.txt
wrdata gm_sweep.txt g_m_s input_ratio
destroy all

* ---------------------------------------------------------------------------
* DC curve
* ---------------------------------------------------------------------------
dc vdiff -0.7 0.7 2.5m
let v_diff_v = v(rfp) - v(rfn)
let i_diff_a = (i(vc1p) - i(vc1n)) / 2
wrdata gm_curve.txt v_diff_v i_diff_a
.endc
.end
