* ===========================================================================
* tia.spice: resistive-feedback differential IF buffer
* ===========================================================================

.subckt tia_core XP XN GATEP GATEN IFP IFN VBQ CMOUT SINKG VBP VBN VCM PD
+ VCC VEE

* ---------------------------------------------------------------------------
* Feed sources
* ---------------------------------------------------------------------------
* 10 x the 100 uA reference, whose drain is held at VCM
xmfp   XP    VBP   VCC   VCC  sg13_lv_pmos w=80u  l=0.5u  ng=20 as=14.96p ad=13.6p  ps=95.5u pd=86.8u
xmfn   XN    VBP   VCC   VCC  sg13_lv_pmos w=80u  l=0.5u  ng=20 as=14.96p ad=13.6p  ps=95.5u pd=86.8u

* ---------------------------------------------------------------------------
* Differential amplifier
* ---------------------------------------------------------------------------
* input pair
xm1    IFP   GATEP tail  VEE  sg13_lv_nmos w=200u l=0.13u ng=40 as=35.7p ad=34p    ps=224u  pd=214u
xm2    IFN   GATEN tail  VEE  sg13_lv_nmos w=200u l=0.13u ng=40 as=35.7p ad=34p    ps=224u  pd=214u

* tail, 2.7 mA from 27 x VBN
xmt    tail  VBN   VEE   VEE  sg13_lv_nmos w=108u l=0.5u  ng=54 as=19p   ad=18.4p  ps=131u  pd=126u

* Loads are 16 x VBP, 1.6 mA each, so the sinks keep about 0.25 mA and
* enough gm for the output common-mode loop at fast_cold.
xml1   IFP   VBP   VCC   VCC  sg13_lv_pmos w=128u l=0.5u  ng=32 as=23.12p ad=21.76p ps=147.6u pd=138.9u
xml2   IFN   VBP   VCC   VCC  sg13_lv_pmos w=128u l=0.5u  ng=32 as=23.12p ad=21.76p ps=147.6u pd=138.9u

* common-mode sinks take the 0.25 mA per side that the pair leaves
xms1   IFP   SINKG VEE   VEE  sg13_lv_nmos w=4u   l=0.5u  ng=2  as=1.36p ad=0.68p  ps=9.36u pd=4.68u
xms2   IFN   SINKG VEE   VEE  sg13_lv_nmos w=4u   l=0.5u  ng=2  as=1.36p ad=0.68p  ps=9.36u pd=4.68u

* ---------------------------------------------------------------------------
* Feedback network
* ---------------------------------------------------------------------------
* RF is rsil (+3100 ppm/K), so Z_T rises with temperature against the gm
* stage's 1/T and its corner follows the slow and fast devices.
xrf1   IFP   XP    VEE        rsil         w=2u   l=73u
xrf2   IFN   XN    VEE        rsil         w=2u   l=73u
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
xccm   CMOUT VEE              cap_cmim     w=6u   l=6u

* ---------------------------------------------------------------------------
* Input common-mode loop
* ---------------------------------------------------------------------------
* XP and XN against VCM, output high when their common mode is high
xmia   dmi   XP    sa    VEE  sg13_lv_nmos w=8u   l=1u    ng=2  as=2.72p ad=1.36p  ps=17.4u pd=8.68u
xmib   dmi   XN    sa    VEE  sg13_lv_nmos w=8u   l=1u    ng=2  as=2.72p ad=1.36p  ps=17.4u pd=8.68u
xmic   VBQ   VCM   sb    VEE  sg13_lv_nmos w=16u  l=1u    ng=4  as=5.44p ad=2.72p  ps=34.7u pd=17.4u
* 2.4 kohm in the diode's drain drops its VSD near that of xmpb, whose drain
* sits at VBQ, to cut the offset that the mirror would leave.
xmpa   dma   dmi   VCC   VCC  sg13_lv_pmos w=64u  l=0.5u  ng=16 as=12.2p ad=10.9p  ps=78.1u pd=69.4u
xrma   dma   dmi   VEE        rppd         w=0.5u l=4.6u
xmpb   VBQ   dmi   VCC   VCC  sg13_lv_pmos w=64u  l=0.5u  ng=16 as=12.2p ad=10.9p  ps=78.1u pd=69.4u

* Split tails with 1.2 kohm between the sources keep the loop gain from
* following the pair's 1/T transconductance over temperature. 100 uA a side
* holds the offset from the quad's base current near 20 mV at slow_hot.
xmta   sa    VBN   VEE   VEE  sg13_lv_nmos w=4u   l=0.5u  ng=2  as=1.36p ad=0.68p  ps=9.36u pd=4.68u
xmtb   sb    VBN   VEE   VEE  sg13_lv_nmos w=4u   l=0.5u  ng=2  as=1.36p ad=0.68p  ps=9.36u pd=4.68u
xrdg   sa    sb    VEE        rppd         w=0.5u l=2.2u

* The LO pins' common-mode capacitance adds to this through RBQ, so the
* loop slows down as the LO coupling capacitance grows.
xcbq   VBQ   VEE              cap_cmim     w=40u  l=40u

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
