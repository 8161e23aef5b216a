* ===========================================================================
* tia.spice: resistive-feedback differential IF buffer
* ===========================================================================

.subckt tia_core XP XN GATEP GATEN IFP IFN VBQ CMOUT SINKG VBP VBN VCM PD
+ VCC VEE

* ---------------------------------------------------------------------------
* Feed sources
* ---------------------------------------------------------------------------
* 11 x the 100 uA reference, because at 0.30 V VSD the copy runs 10 % short
xmfp   XP    VBP   VCC   VCC  sg13_lv_pmos w=88u  l=0.5u  ng=22 as=16.3p ad=15p    ps=104u  pd=95.5u
xmfn   XN    VBP   VCC   VCC  sg13_lv_pmos w=88u  l=0.5u  ng=22 as=16.3p ad=15p    ps=104u  pd=95.5u

* ---------------------------------------------------------------------------
* Differential amplifier
* ---------------------------------------------------------------------------
* input pair
xm1    IFP   GATEP tail  VEE  sg13_lv_nmos w=200u l=0.13u ng=40 as=35.7p ad=34p    ps=224u  pd=214u
xm2    IFN   GATEN tail  VEE  sg13_lv_nmos w=200u l=0.13u ng=40 as=35.7p ad=34p    ps=224u  pd=214u

* tail, 2.7 mA from 27 x VBN
xmt    tail  VBN   VEE   VEE  sg13_lv_nmos w=108u l=0.5u  ng=54 as=19p   ad=18.4p  ps=131u  pd=126u

* loads, 1.5 mA each from 16.5 x VBP at 0.30 V VSD
xml1   IFP   VBP   VCC   VCC  sg13_lv_pmos w=132u l=0.5u  ng=33 as=23.1p ad=23.1p  ps=148u  pd=148u
xml2   IFN   VBP   VCC   VCC  sg13_lv_pmos w=132u l=0.5u  ng=33 as=23.1p ad=23.1p  ps=148u  pd=148u

* common-mode sinks take the 0.15 mA per side that the pair leaves
xms1   IFP   SINKG VEE   VEE  sg13_lv_nmos w=4u   l=0.5u  ng=2  as=1.36p ad=0.68p  ps=9.36u pd=4.68u
xms2   IFN   SINKG VEE   VEE  sg13_lv_nmos w=4u   l=0.5u  ng=2  as=1.36p ad=0.68p  ps=9.36u pd=4.68u

* ---------------------------------------------------------------------------
* Feedback network
* ---------------------------------------------------------------------------
* RF is 260 ohm rather than 200 ohm, because the pair's 20 mS leaves a
* loop gain near 4 and Z_T would otherwise fall to about 130 ohm.
xrf1   IFP   XP    VEE        rppd         w=2u   l=1.75u
xrf2   IFN   XN    VEE        rppd         w=2u   l=1.75u
xcf1   IFP   XP               cap_cmim     w=4.5u l=4.5u
xcf2   IFN   XN               cap_cmim     w=4.5u l=4.5u

* ---------------------------------------------------------------------------
* Output common-mode loop
* ---------------------------------------------------------------------------
* sense resistors, 10 kohm each
xrs1   IFP   cms   VEE        rppd         w=0.5u l=19u
xrs2   IFN   cms   VEE        rppd         w=0.5u l=19u

* error amplifier, output high when the common mode is high
xmca   dcm   cms   ctail VEE  sg13_lv_nmos w=4u   l=1u    ng=1  as=1.36p ad=1.36p  ps=8.68u pd=8.68u
xmcb   CMOUT VCM   ctail VEE  sg13_lv_nmos w=4u   l=1u    ng=1  as=1.36p ad=1.36p  ps=8.68u pd=8.68u
xmct   ctail VBN   VEE   VEE  sg13_lv_nmos w=4u   l=0.5u  ng=2  as=1.36p ad=0.68p  ps=9.36u pd=4.68u
xmcd   dcm   dcm   VCC   VCC  sg13_lv_pmos w=32u  l=0.5u  ng=8  as=6.8p  ad=5.44p  ps=43.4u pd=34.7u
xmce   CMOUT dcm   VCC   VCC  sg13_lv_pmos w=32u  l=0.5u  ng=8  as=6.8p  ad=5.44p  ps=43.4u pd=34.7u

* dominant pole
xccm   CMOUT VEE              cap_cmim     w=10u  l=10u

* ---------------------------------------------------------------------------
* Input common-mode loop
* ---------------------------------------------------------------------------
* XP and XN against VCM, output high when their common mode is high
xmia   dmi   XP    sa    VEE  sg13_lv_nmos w=4u   l=1u    ng=1  as=1.36p ad=1.36p  ps=8.68u pd=8.68u
xmib   dmi   XN    sa    VEE  sg13_lv_nmos w=4u   l=1u    ng=1  as=1.36p ad=1.36p  ps=8.68u pd=8.68u
xmic   VBQ   VCM   sb    VEE  sg13_lv_nmos w=8u   l=1u    ng=2  as=2.72p ad=1.36p  ps=17.4u pd=8.68u
xmpa   dmi   dmi   VCC   VCC  sg13_lv_pmos w=32u  l=0.5u  ng=8  as=6.8p  ad=5.44p  ps=43.4u pd=34.7u
xmpb   VBQ   dmi   VCC   VCC  sg13_lv_pmos w=32u  l=0.5u  ng=8  as=6.8p  ad=5.44p  ps=43.4u pd=34.7u

* Split tails with 3.3 kohm between the sources keep the loop gain from
* following the pair's 1/T transconductance over temperature.
xmta   sa    VBN   VEE   VEE  sg13_lv_nmos w=2u   l=0.5u  ng=1  as=0.68p ad=0.68p  ps=4.68u pd=4.68u
xmtb   sb    VBN   VEE   VEE  sg13_lv_nmos w=2u   l=0.5u  ng=1  as=0.68p ad=0.68p  ps=4.68u pd=4.68u
xrdg   sa    sb    VEE        rppd         w=0.5u l=6.2u

* The LO pins' common-mode capacitance adds to this through RBQ, so the
* loop slows down as the LO coupling capacitance grows.
xcbq   VBQ   VEE              cap_cmim     w=26u  l=26u

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
xmpi   pdb   PD    VCC   VCC  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p  ps=2.68u pd=2.68u
xmni   pdb   PD    VEE   VEE  sg13_lv_nmos w=0.5u l=0.13u ng=1  as=0.17p ad=0.17p  ps=1.68u pd=1.68u

* The loop outputs would float with their tails off. VBQ and CMOUT go to
* VEE, so the quad and the sinks are off, and the mirror gates go to VCC.
xmoq   VBQ   PD    VEE   VEE  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p  ps=2.68u pd=2.68u
xmoc   CMOUT PD    VEE   VEE  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p  ps=2.68u pd=2.68u
xmom   dmi   pdb   VCC   VCC  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p  ps=2.68u pd=2.68u
xmod   dcm   pdb   VCC   VCC  sg13_lv_pmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p  ps=2.68u pd=2.68u

* The outputs go to VEE too, and XP and XN follow through RF. Left floating
* near 0.34 V they let the sense pairs pass 6 uA from the pulled-up mirror
* gates at slow_cold, because VCM rises to VCC and turns the reference side on.
xmof1  IFP   PD    VEE   VEE  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p  ps=2.68u pd=2.68u
xmof2  IFN   PD    VEE   VEE  sg13_lv_nmos w=1u   l=0.13u ng=1  as=0.34p ad=0.34p  ps=2.68u pd=2.68u

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
xcw1   XP    VEE              cparasitic   c=5f
xcw2   XN    VEE              cparasitic   c=5f
xcw3   IFP   VEE              cparasitic   c=5f
xcw4   IFN   VEE              cparasitic   c=5f
xcw5   VBQ   VEE              cparasitic   c=3f

.ends tia_core

* ---------------------------------------------------------------------------
* Closed buffer
* ---------------------------------------------------------------------------
* tia_core leaves the input pair gates and the sink gates open, so that the
* loop benches can break the differential and output common-mode loops there.
.subckt tia XP XN IFP IFN VBQ VBP VBN VCM PD VCC VEE
xcore  XP XN XP XN IFP IFN VBQ cmout cmout VBP VBN VCM PD VCC VEE  tia_core
.ends tia
