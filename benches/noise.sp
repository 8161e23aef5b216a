reimix SSB noise figure estimate
* ===========================================================================
* noise.sp: SSB noise figure from .noise, estimate
* ===========================================================================

.include cells/reimix.spice
.include benches/sources.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
* Open-circuit amplitudes of 100 ohm sources: A = sqrt(8 R P)
.param frf=77e9  flo=76.9e9
.param arf30={sqrt(0.8*10**(-30/10))}
.param alo={sqrt(0.8*10**(-3/10))}

vcc      VCC    0      {vdd}
vrf      rfs    0      dc 0 ac 1 sin(0 {arf30} {frf})
* noiseless, so inoise is the mixer's own
rrf      rfs    rfi    100    noisy=0
xbrf     rfi    RFP    RFN    balun
vlo      los    0      dc 0 sin(0 {alo} {flo})
rlo      los    loi    100
xblo     loi    lobp   lobn   balun
* DC blocks let ilo hold one switch pair on for the small-signal runs
cblop    lobp   LOP    10p
cblon    lobn   LON    10p
rlobp    lobp   0      1meg
rlobn    lobn   0      1meg
ilo      LON    LOP    dc 0
xctl     IREF   PD     TRIM0  TRIM1  TRIM2  controls  code=4 pd=0

* ---------------------------------------------------------------------------
* Mixer and IF load
* ---------------------------------------------------------------------------
xdut     RFP RFN LOP LON IFP IFN IREF PD TRIM0 TRIM1 TRIM2 VCC 0  reimix
cload    IFP    IFN    0.5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* RF path with Q3 and Q6 held on
* 190 uA across the 1.3 kohm base resistors moves the bases by 0.25 V
alter ilo dc = 190u
noise v(xdut.xp, xdut.xn) vrf lin 1 77e9 77e9 1
print all > noise_rf.txt
destroy all

* IF buffer at 100 MHz, with each device's share
noise v(ifp, ifn) vrf lin 1 100e6 100e6 1
print all > noise_if.txt
destroy all

* Conversion gain from a fresh operating point, to refer the IF noise. It is
* read from 12 to 22 ns, as in the conversion bench, once the input loop has
* settled from the LO-off operating point (reimix/figures.py).
reset
save v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn) i(l.xdut.xxfmr.l2a) i(l.xdut.xxfmr.l2b)
tran 0.35p 22n 0 0.35p
let quad_ma = 1e3*(i(l.xdut.xxfmr.l2a) - i(l.xdut.xxfmr.l2b))
wrdata noise_conversion.txt v(ifp) v(ifn) v(rfp) v(rfn) v(xdut.xp) v(xdut.xn) quad_ma
.endc
.end
