* ===========================================================================
* reimix.spice: 77 GHz transformer-coupled downconversion mixer
* ===========================================================================

.include core.spice

.subckt reimix RFP RFN LOP LON IFP IFN IREF PD TRIM0 TRIM1 TRIM2 VCC VEE

xcore  RFP RFN LOP LON C1P C1N S1 S2 CT2 XP XN VBQ IREF PD TRIM0 TRIM1 TRIM2
+      VBP VBN VCM VCC VEE                            core
xxfmr  C1P C1N VCC S1 S2 CT2                          xfmr
xtia   XP XN IFP IFN VBQ VBP VBN VCM PD VCC VEE       tia

.ends reimix
