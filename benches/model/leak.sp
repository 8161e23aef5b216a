* ===========================================================================
* leak.sp: LO feedthrough and reverse transfer to the RF port
* ===========================================================================

* ---------------------------------------------------------------------------
* Supplies, controls and ports
* ---------------------------------------------------------------------------
vcc      VCC    0      {vdd}
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

* RF source off, its 100 ohm still terminating the port
vrf      rfs    0      dc 0
rrf      rfs    rfi    100
xbrf     rfi    RFP    RFN    balun

* LO off at DC, both switch pairs equally on
vlo      los    0      dc 0 ac 1
rlo      los    loi    100
xblo     loi    LOP    LON    balun

* Differential current into S1 and out of S2, off in the first run
ileak    S2     S1     dc 0 ac 0

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
xcore    RFP RFN LOP LON C1P C1N S1 S2 CT2 XP XN VBQ IREF PD TRIM0 TRIM1 TRIM2
+        VBP VBN VCM VCC 0                             core
xxfmr    C1P C1N VCC S1 S2 CT2                         xfmr
xtia     XP XN IFP IFN VBQ VBP VBN VCM PD VCC 0        tia
cload    IFP    IFN    0.5p

.save v(rfi) v(s1) v(s2)

.control
option numdgt=12

* ---------------------------------------------------------------------------
* Feedthrough from the LO source
* ---------------------------------------------------------------------------
ac lin 1 76.9e9 76.9e9
let feedthrough_v_per_v = mag(v(rfi))
print feedthrough_v_per_v > leak_feedthrough.txt
destroy all

* ---------------------------------------------------------------------------
* Reverse transfer from the quad's emitters
* ---------------------------------------------------------------------------
alter vlo acmag = 0
alter ileak acmag = 1
ac lin 1 76.9e9 76.9e9
let reverse_v_per_v = mag(v(rfi) / (v(s1) - v(s2)))
print reverse_v_per_v > leak_reverse.txt
.endc
.end
