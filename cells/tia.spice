* ===========================================================================
* tia.spice: resistive-feedback differential IF buffer
* ===========================================================================

.subckt tia_core XP XN GATEP GATEN IFP IFN VBQ CMOUT LOADG VBP VBN VCM PD
+ VCC VEE

* ---------------------------------------------------------------------------
* Feed sources
* ---------------------------------------------------------------------------
* 1 mA each at about 1 uA/um, so VDSAT stays near 0.17 V at 125 C and the
* feeds keep 70 mV within the 0.26 V that VCM leaves at the low-drop
* corners. The bias cell's reference xmpd has 12 of these fingers against
* 130 here, because it carries 92 of the reference's 100 uA.
xmfp   XP    VBP   VCC   VCC  sg13_lv_pmos w=1040u l=0.25u ng=130 as=179.5p   ad=176.8p   ps=1101u    pd=1084u
xmfn   XN    VBP   VCC   VCC  sg13_lv_pmos w=1040u l=0.25u ng=130 as=179.5p   ad=176.8p   ps=1101u    pd=1084u

* ---------------------------------------------------------------------------
* NMOS tail bias
* ---------------------------------------------------------------------------
* Copies of VBN run at 25 uA/um with VDSAT 0.32 V at slow_hot, so every NMOS
* tail copies this diode at under 6 uA/um instead, and VBN is left open.
xmpt   vbt   VBP   VCC   VCC  sg13_lv_pmos w=48u   l=0.25u ng=6   as=10.88p   ad=8.16p    ps=66.72u   pd=50.04u
xmnt   vbt   vbt   VEE   VEE  sg13_lv_nmos w=8u    l=0.5u  ng=2   as=2.72p    ad=1.36p    ps=17.36u   pd=8.68u

* ---------------------------------------------------------------------------
* Differential amplifier
* ---------------------------------------------------------------------------
* input pair and tail, 3 mA
xm1    IFP   GATEP tail  VEE  sg13_lv_nmos w=480u  l=0.25u ng=96  as=83.3p    ad=81.6p    ps=523.3u   pd=512.6u
xm2    IFN   GATEN tail  VEE  sg13_lv_nmos w=480u  l=0.25u ng=96  as=83.3p    ad=81.6p    ps=523.3u   pd=512.6u
xmt    tail  vbt   VEE   VEE  sg13_lv_nmos w=448u  l=0.5u  ng=112 as=77.52p   ad=76.16p   ps=494.8u   pd=486.1u

* The output common-mode loop drives the load gates, so the loads carry the
* pair's current exactly and no sink is needed.
xml1   IFP   LOADG VCC   VCC  sg13_lv_pmos w=1152u l=0.25u ng=144 as=198.6p   ad=195.8p   ps=1218u    pd=1201u
xml2   IFN   LOADG VCC   VCC  sg13_lv_pmos w=1152u l=0.25u ng=144 as=198.6p   ad=195.8p   ps=1218u    pd=1201u

* The cross-coupled pair cancels part of the output conductance and lifts
* the open-loop gain at 100 MHz above 10 at the hot corners. Its gm grows
* at -40 C, where the DC open-loop gain reaches about 85, short of latching.
xmx1   IFP   IFN   xtail VEE  sg13_lv_nmos w=24u   l=0.25u ng=6   as=5.44p    ad=4.08p    ps=34.72u   pd=26.04u
xmx2   IFN   IFP   xtail VEE  sg13_lv_nmos w=24u   l=0.25u ng=6   as=5.44p    ad=4.08p    ps=34.72u   pd=26.04u
xmxt   xtail vbt   VEE   VEE  sg13_lv_nmos w=56u   l=0.5u  ng=14  as=10.88p   ad=9.52p    ps=69.44u   pd=60.76u

* ---------------------------------------------------------------------------
* Feedback network
* ---------------------------------------------------------------------------
* RF is rsil (+3100 ppm/K), so Z_T rises with temperature against the gm
* stage's 1/T and its corner follows the slow and fast devices.
xrf1   IFP   XP    VEE        rsil         w=2u   l=73u
xrf2   IFN   XN    VEE        rsil         w=2u   l=73u
xcf1   IFP   XP               cap_cmim     w=11u  l=11u
xcf2   IFN   XN               cap_cmim     w=11u  l=11u

* ---------------------------------------------------------------------------
* Output common-mode loop
* ---------------------------------------------------------------------------
* sense resistors, 10 kohm each
xrs1   IFP   cms   VEE        rppd         w=0.5u l=19u
xrs2   IFN   cms   VEE        rppd         w=0.5u l=19u

* Error amplifier, output high when the common mode is high. The mirror runs
* at the loads' current density, so CMOUT equals the diode's gate at balance.
* The loads' gate-drain capacitance sets the dominant pole.
xmca   dcm   cms   ctail VEE  sg13_lv_nmos w=8u    l=0.5u  ng=2   as=2.72p    ad=1.36p    ps=17.36u   pd=8.68u
xmcb   CMOUT VCM   ctail VEE  sg13_lv_nmos w=8u    l=0.5u  ng=2   as=2.72p    ad=1.36p    ps=17.36u   pd=8.68u
xmct   ctail vbt   VEE   VEE  sg13_lv_nmos w=16u   l=0.5u  ng=4   as=4.08p    ad=2.72p    ps=26.04u   pd=17.36u
xmcd   dcm   dcm   VCC   VCC  sg13_lv_pmos w=40u   l=0.25u ng=10  as=8.16p    ad=6.8p     ps=52.08u   pd=43.4u
xmce   CMOUT dcm   VCC   VCC  sg13_lv_pmos w=40u   l=0.25u ng=10  as=8.16p    ad=6.8p     ps=52.08u   pd=43.4u

* ---------------------------------------------------------------------------
* Input common-mode loop
* ---------------------------------------------------------------------------
* XP and XN against VCM, output low when their common mode is high
xmia   dmi   XP    sa    VEE  sg13_lv_nmos w=8u    l=1u    ng=2   as=2.72p    ad=1.36p    ps=17.36u   pd=8.68u
xmib   dmi   XN    sa    VEE  sg13_lv_nmos w=8u    l=1u    ng=2   as=2.72p    ad=1.36p    ps=17.36u   pd=8.68u
xmic   dma   VCM   sb    VEE  sg13_lv_nmos w=16u   l=1u    ng=4   as=4.08p    ad=2.72p    ps=26.04u   pd=17.36u
xmpa   dma   dma   VCC   VCC  sg13_lv_pmos w=160u  l=0.5u  ng=40  as=28.56p   ad=27.2p    ps=182.3u   pd=173.6u
xmpb   dmi   dma   VCC   VCC  sg13_lv_pmos w=160u  l=0.5u  ng=40  as=28.56p   ad=27.2p    ps=182.3u   pd=173.6u

* Split tails with 1.2 kohm between the sources keep the loop gain from
* following the pair's 1/T transconductance over temperature.
xmta   sa    vbt   VEE   VEE  sg13_lv_nmos w=16u   l=0.5u  ng=4   as=4.08p    ad=2.72p    ps=26.04u   pd=17.36u
xmtb   sb    vbt   VEE   VEE  sg13_lv_nmos w=16u   l=0.5u  ng=4   as=4.08p    ad=2.72p    ps=26.04u   pd=17.36u
xrdg   sa    sb    VEE        rppd         w=0.5u l=2.2u

* A second stage drives VBQ, because an NMOS at VBQ with its gate at VCM
* cannot stay saturated where VBQ falls 0.3 V below VCM (hot, pair held
* on). xmpo is three xmpa widths and xmno six tail units, so the first
* stage sits balanced and the quad's base current moves the input by
* under 2 mV.
xmpo   VBQ   dmi   VCC   VCC  sg13_lv_pmos w=480u  l=0.5u  ng=120 as=82.96p   ad=81.6p    ps=529.5u   pd=520.8u
xmno   VBQ   vbt   VEE   VEE  sg13_lv_nmos w=48u   l=0.5u  ng=12  as=9.52p    ad=8.16p    ps=60.76u   pd=52.08u

* Miller compensation with a nulling resistor
xrzq   VBQ   vbz   VEE        rppd         w=0.5u l=1u
xccq   vbz   dmi              cap_cmim     w=60u  l=60u

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
xmpi   pdb   PD    VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xmni   pdb   PD    VEE   VEE  sg13_lv_nmos w=0.5u  l=0.13u ng=1   as=0.17p    ad=0.17p    ps=1.68u    pd=1.68u

* The loop outputs would float with their tails off. VBQ and vbt go to VEE,
* so the quad and every tail are off, and CMOUT, the mirror gates and xmpo's
* gate go to VCC.
xmoq   VBQ   PD    VEE   VEE  sg13_lv_nmos w=1u    l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xmoc   CMOUT pdb   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xmom   dmi   pdb   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xmon   dma   pdb   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xmod   dcm   pdb   VCC   VCC  sg13_lv_pmos w=1u    l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xmot   vbt   PD    VEE   VEE  sg13_lv_nmos w=1u    l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

* The outputs go to VEE too, and XP and XN follow through RF. Left floating
* near 0.34 V they let the sense pairs pass 6 uA from the pulled-up mirror
* gates at slow_cold, because VCM rises to VCC and turns the reference side on.
xmof1  IFP   PD    VEE   VEE  sg13_lv_nmos w=1u    l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u
xmof2  IFN   PD    VEE   VEE  sg13_lv_nmos w=1u    l=0.13u ng=1   as=0.34p    ad=0.34p    ps=2.68u    pd=2.68u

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
* tia_core leaves the input pair gates and the load gates open, so that the
* loop benches can break the differential and output common-mode loops there.
.subckt tia XP XN IFP IFN VBQ VBP VBN VCM PD VCC VEE
xcore  XP XN XP XN IFP IFN VBQ cmout cmout VBP VBN VCM PD VCC VEE  tia_core
.ends tia
