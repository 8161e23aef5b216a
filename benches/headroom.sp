reimix headroom of every MOS with the LO running
* ===========================================================================
* headroom.sp: VDS less VDSAT of every MOS over one LO period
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
vrf      rfs    0      dc 0 sin(0 {arf30} {frf})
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

.save v(ifp) v(ifn)

.control
option numdgt=12
option klu

* altshow heads each device with its whole name, where the table form cuts
* names at 21 characters.
set altshow

* Eight instants an eighth of an LO period (1.6255 ps) apart from 10 ns,
* when the input common-mode loop has settled. Each stop comes at the first
* time point past its instant, within the 1 ps step, and show reports that
* time point; the stop is deleted before the next is set, since a stop on
* 'time >' holds at every later point. Stops exactly on the instants
* ('time =') made the resumed transient fail with a negative timestep at
* slow_cold, and twice ngspice ended with a segmentation fault after them.
stop when time > 10n
tran 1p 10.012n 0 1p

* One block an instant, written out, because a foreach loop around resume
* garbled its variable in a file name at slow_cold.
let instant_s = time[length(time) - 1]
print instant_s > headroom0.txt
show all : ids vds vdss vsat >> headroom0.txt
delete all
stop when time > 10.0016255n
resume

let instant_s = time[length(time) - 1]
print instant_s > headroom1.txt
show all : ids vds vdss vsat >> headroom1.txt
delete all
stop when time > 10.003251n
resume

let instant_s = time[length(time) - 1]
print instant_s > headroom2.txt
show all : ids vds vdss vsat >> headroom2.txt
delete all
stop when time > 10.0048765n
resume

let instant_s = time[length(time) - 1]
print instant_s > headroom3.txt
show all : ids vds vdss vsat >> headroom3.txt
delete all
stop when time > 10.006502n
resume

let instant_s = time[length(time) - 1]
print instant_s > headroom4.txt
show all : ids vds vdss vsat >> headroom4.txt
delete all
stop when time > 10.0081275n
resume

let instant_s = time[length(time) - 1]
print instant_s > headroom5.txt
show all : ids vds vdss vsat >> headroom5.txt
delete all
stop when time > 10.009753n
resume

let instant_s = time[length(time) - 1]
print instant_s > headroom6.txt
show all : ids vds vdss vsat >> headroom6.txt
delete all
stop when time > 10.0113785n
resume

let instant_s = time[length(time) - 1]
print instant_s > headroom7.txt
show all : ids vds vdss vsat >> headroom7.txt
delete all
resume
rusage
.endc
.end
