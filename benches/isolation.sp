reimix LO-to-RF isolation
* ===========================================================================
* isolation.sp: LO power delivered into the RF termination
* ===========================================================================

.include cells/reimix.spice
.include benches/sources.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Open-circuit amplitude of a 100 ohm source: A = sqrt(8 R P)
.param flo=76.9e9
.param alo={sqrt(0.8*10**(-3/10))}

vcc      VCC    0      {vdd}
* RF source off, its 100 ohm still terminating the port
vrf      rfs    0      dc 0
rrf      rfs    rfi    100
xbrf     rfi    RFP    RFN    balun
vlo      los    0      dc 0 sin(0 {alo} {flo})
rlo      los    loi    100
xblo     loi    LOP    LON    balun
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
xdut     RFP RFN LOP LON IFP IFN IREF PD TRIM0 TRIM1 TRIM2 VCC 0  reimix
cload    IFP    IFN    0.5p

.save v(rfi)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* The window is 77 LO periods from 5 ns, when the leakage is within 0.2 dB
* of its value at 11 ns, and the drift check takes the 77 periods before it.
* The step limit is 0.5 ps here, not 0.35 ps as in the gain benches, because
* the leakage moved by at most 0.12 dB with it while the gain would move by
* 0.15 to 0.29 dB.
tran 0.5p 6.002n 0 0.5p
wrdata isolation.txt v(rfi)
.endc
.end
