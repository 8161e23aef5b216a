* ===========================================================================
* core.spice: drawn core, gm pair, quad and bias
* ===========================================================================

.subckt core RFP RFN LOP LON C1P C1N S1 S2 CT2 XP XN VBQ IREF PD TRIM0 TRIM1
+ TRIM2 VBP VBN VCM VCC VEE

xgm    RFP RFN C1P C1N VBG VEE                        gm_stage
xquad  LOP LON S1 S2 XP XN VBQ VEE                    quad
xbias  IREF PD TRIM0 TRIM1 TRIM2 VBG VBP VBN VCM VCC VEE  bias

* ---------------------------------------------------------------------------
* Quad tail
* ---------------------------------------------------------------------------
* 10 ohm keeps CT2 near 20 mV and damps the secondary's common mode
xreq   CT2 VEE VEE      rsil     w=4u     l=5u

.ends core
