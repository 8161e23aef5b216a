* ===========================================================================
* tia.spice: resistive-feedback differential IF buffer
* ===========================================================================

.subckt tia_core XP XN GATEP GATEN IFP IFN VBQ CMOUT LOADG VBP VBN VCM PD
+ VCC VEE

* ---------------------------------------------------------------------------
* Feed sources
* ---------------------------------------------------------------------------
* Each feed is twenty of the bias cell's VCM resistor (rppd, 1u by 21.8u,
* 50 uA) side by side, so it passes 1.0 mA with XP at VCM, and the feed
* current follows the VCM current and the resistor corner with no device
* of its own to saturate. The kit's rppd has a width bias and head
* resistance, so one 20u stripe passes twenty 1u stripes' current at
* 21.55u (operating points at 27 and 125 C). At about 280 ohm a feed's
* noise power is near a quarter of a saturated 1 mA PMOS's (gm 17 mS).
xrfp   VCC   XP    VEE        rppd         w=20u  l=21.55u
xrfn   VCC   XN    VEE        rppd         w=20u  l=21.55u

* ---------------------------------------------------------------------------
* NMOS tail bias
* ---------------------------------------------------------------------------
* Copies of VBN run at 25 uA/um with VDSAT 0.32 V at slow_hot, so every NMOS
* tail copies this diode at under 6 uA/um instead, and VBN is left open.
* The diode takes 200 uA, so that vbt, with about 2.4 pF of tail gates on
* it, comes up within a few ns of VBP at release; at 50 uA the TIA woke
* 5 ns later.
xmpt   vbt   VBP   VCC   VCC  sg13_lv_pmos w=192u   l=0.25u ng=24  as=35.36p    ad=32.64p    ps=216.8u    pd=200.2u
xmnt   vbt   vbt   ts    VEE  sg13_lv_nmos w=32u    l=0.5u  ng=8   as=6.8p      ad=5.44p     ps=43.4u     pd=34.72u

* ---------------------------------------------------------------------------
* Differential amplifier
* ---------------------------------------------------------------------------
* input pair and tail, 3 mA
xm1    IFP   GATEP tail  VEE  sg13_lv_nmos w=480u   l=0.25u ng=96  as=83.3p     ad=81.6p     ps=523.3u    pd=512.6u
xm2    IFN   GATEN tail  VEE  sg13_lv_nmos w=480u   l=0.25u ng=96  as=83.3p     ad=81.6p     ps=523.3u    pd=512.6u
xmt    tail  vbt   ts    VEE  sg13_lv_nmos w=448u   l=0.5u  ng=112 as=77.52p    ad=76.16p    ps=494.8u    pd=486.1u

* The output common-mode loop drives the load gates, so the loads carry the
* pair's current exactly and no sink is needed.
xml1   IFP   LOADG VCC   VCC  sg13_lv_pmos w=1152u  l=0.25u ng=144 as=198.6p    ad=195.8p    ps=1218u     pd=1201u
xml2   IFN   LOADG VCC   VCC  sg13_lv_pmos w=1152u  l=0.25u ng=144 as=198.6p    ad=195.8p    ps=1218u     pd=1201u

* The cross-coupled pair cancels part of the output conductance, most of it
* now the feedback network into the 280 ohm feeds, and lifts the open-loop
* gain at 100 MHz to 10.9 at slow_hot (0.48 mA tail); two crossed corners
* at 125 C stay near 9. Its gm grows
* at -40 C, where the DC open-loop gain reaches about 34 (slow_cold), far
* short of latching.
xmx1   IFP   IFN   xtail VEE  sg13_lv_nmos w=32u    l=0.25u ng=8   as=6.8p      ad=5.44p     ps=43.4u     pd=34.72u
xmx2   IFN   IFP   xtail VEE  sg13_lv_nmos w=32u    l=0.25u ng=8   as=6.8p      ad=5.44p     ps=43.4u     pd=34.72u
xmxt   xtail vbt   ts    VEE  sg13_lv_nmos w=80u    l=0.5u  ng=20  as=14.96p    ad=13.6p     ps=95.48u    pd=86.8u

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
* The loads' gate-drain capacitance sets the dominant pole. The amplifier
* runs at 400 uA, so that it slews the 4.6 pF of load gates from VCC to
* their level within about 5 ns at release. At 100 uA the pair's tail came
* on first, the IF common mode fell to 0.5 V and pulled XP below VCM
* through RF for 15 ns, which held VBQ at VEE (the wake-up bench at
* slow_cold, with the LO off, outside the project).
xmca   dcm   cms   ctail VEE  sg13_lv_nmos w=16u    l=0.5u  ng=4   as=4.08p     ad=2.72p     ps=26.04u    pd=17.36u
xmcb   CMOUT VCM   ctail VEE  sg13_lv_nmos w=16u    l=0.5u  ng=4   as=4.08p     ad=2.72p     ps=26.04u    pd=17.36u
xmct   ctail vbt   ts    VEE  sg13_lv_nmos w=32u    l=0.5u  ng=8   as=6.8p      ad=5.44p     ps=43.4u     pd=34.72u
xmcd   dcm   dcm   VCC   VCC  sg13_lv_pmos w=80u    l=0.25u ng=20  as=14.96p    ad=13.6p     ps=95.48u    pd=86.8u
xmce   CMOUT dcm   VCC   VCC  sg13_lv_pmos w=80u    l=0.25u ng=20  as=14.96p    ad=13.6p     ps=95.48u    pd=86.8u

* ---------------------------------------------------------------------------
* Input common-mode loop
* ---------------------------------------------------------------------------
* XP and XN against VCM, in a current-mirror amplifier that drives VBQ as a
* current. VBQ's capacitor then sets the dominant pole, and an LO coupling
* capacitance behind RBQ adds to it rather than making a pole of its own,
* as it did after a second stage (tia_loop, 1 pF on each LO pin). Both
* output devices are mirror copies, three times their diodes, so neither
* has its gate at VCM and both stay saturated where VBQ falls 0.3 V below
* VCM.
xmia   dmi    XP     sa     VEE  sg13_lv_nmos w=16u    l=0.5u  ng=4   as=4.08p     ad=2.72p     ps=26.04u    pd=17.36u
xmib   dmi    XN     sa     VEE  sg13_lv_nmos w=16u    l=0.5u  ng=4   as=4.08p     ad=2.72p     ps=26.04u    pd=17.36u
xmic   dma    VCM    sb     VEE  sg13_lv_nmos w=32u    l=0.5u  ng=8   as=6.8p      ad=5.44p     ps=43.4u     pd=34.72u
* xmqa and xmqc from VBP carry 60 of each side's 100 uA, so the diodes
* carry 40 uA: the amplifier's gain rises for the same mirror poles, and
* VBQ's swing between the LO states moves the offset less. The PMOS mirrors
* are 0.25u long, which keeps their VSG low enough for the pair's VDS to
* stay 50 mV above VDSAT at slow_hot, and their poles high.
xmqa   dmi    VBP    VCC    VCC  sg13_lv_pmos w=58u    l=0.25u ng=7   as=11.27p    ad=11.27p    ps=69.01u    pd=69.01u
xmqc   dma    VBP    VCC    VCC  sg13_lv_pmos w=58u    l=0.25u ng=7   as=11.27p    ad=11.27p    ps=69.01u    pd=69.01u
xmpa   dmi    dmi    VCC    VCC  sg13_lv_pmos w=20u    l=0.25u ng=5   as=4.08p     ad=4.08p     ps=26.04u    pd=26.04u
xmpb   VBQ    dmi    VCC    VCC  sg13_lv_pmos w=60u    l=0.25u ng=15  as=10.88p    ad=10.88p    ps=69.44u    pd=69.44u
xmpc   dma    dma    VCC    VCC  sg13_lv_pmos w=20u    l=0.25u ng=5   as=4.08p     ad=4.08p     ps=26.04u    pd=26.04u
* xrpe drops xmpe's VSD to its diode's, since xmnd sits only one VGS up.
xmpe   dne    dma    VCC    VCC  sg13_lv_pmos w=20u    l=0.25u ng=5   as=4.08p     ad=4.08p     ps=26.04u    pd=26.04u
xrpe   dne    dnd    VEE         rppd         w=0.5u l=14.2u

* NMOS mirror into VBQ with a cascode, which holds the copy's VDS at the
* diode's: VBQ sits 0.3 to 0.5 V above it and would skew the copy by 20%.
* The cascode gate is a static stack of its own, so the signal passes one
* diode only.
xmnd   dnd    dnd    VEE    VEE  sg13_lv_nmos w=8u     l=0.5u  ng=2   as=2.72p     ad=1.36p     ps=17.36u    pd=8.68u
xmnf   VBQ    vcas   nf     VEE  sg13_lv_nmos w=24u    l=0.25u ng=6   as=5.44p     ad=4.08p     ps=34.72u    pd=26.04u
xmne   nf     dnd    VEE    VEE  sg13_lv_nmos w=24u    l=0.5u  ng=6   as=5.44p     ad=4.08p     ps=34.72u    pd=26.04u

* The stack is fed by a resistor from VCC, through a switch that PD opens:
* a PMOS copy of VBP there kept only 34 mV above VDSAT at slow_cold, where
* the stack stands 1.0 V high on 1.14 V.
xmsz   vcs    PD     VCC    VCC  sg13_lv_pmos w=2u     l=0.13u ng=1   as=0.68p     ad=0.68p     ps=4.68u     pd=4.68u
xrz    vcs    vcas   VEE         rppd         w=0.5u l=12u
xmnz   vcas   vcas   nz     VEE  sg13_lv_nmos w=8u     l=0.25u ng=2   as=2.72p     ad=1.36p     ps=17.36u    pd=8.68u
xmny   nz     nz     VEE    VEE  sg13_lv_nmos w=8u     l=0.5u  ng=2   as=2.72p     ad=1.36p     ps=17.36u    pd=8.68u

* Split tails with about 2.2 kohm of rhigh between the sources set most of
* the pair's transconductance. rhigh falls by a third from -40 to 125 C, which
* offsets the quad's 1/T transconductance in the loop gain.
xmta   sa    vbt   ts    VEE  sg13_lv_nmos w=16u    l=0.5u  ng=4   as=4.08p     ad=2.72p     ps=26.04u    pd=17.36u
xmtb   sb    vbt   ts    VEE  sg13_lv_nmos w=16u    l=0.5u  ng=4   as=4.08p     ad=2.72p     ps=26.04u    pd=17.36u
xrdg   sa    sb    VEE        rhigh        w=0.5u l=0.6u

* Dominant pole: 2.4 pF on VBQ gives 62 degrees or more with 1 pF on each
* LO pin and a crossover of 110 MHz or more at slow_hot with the balun
* alone. 1.0 pF of it goes to pdb rather than VEE, both AC ground while
* running: at release pdb rises to VCC and lifts VBQ from VEE to about
* 0.45 V, still below the quad's turn-on, which saves the amplifier about
* 10 ns of slewing at slow_cold (the wake-up bench with the LO off, outside
* the project).
xcbq   VBQ   VEE              cap_cmim     w=31u  l=31u
xckq   VBQ   pdb              cap_cmim     w=25.5u l=25.5u

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
* pdb drives xckq's 1.0 pF, so the inverter lifts it within about 1 ns.
xmpi   pdb   PD    VCC   VCC  sg13_lv_pmos w=8u     l=0.13u ng=2   as=2.72p     ad=1.36p     ps=17.36u    pd=8.68u
xmni   pdb   PD    VEE   VEE  sg13_lv_nmos w=4u     l=0.13u ng=1   as=1.36p     ad=1.36p     ps=8.68u     pd=8.68u

* The loop outputs would float with their tails off. VBQ, vbt and the NMOS
* mirror gate go to VEE, so the quad and every tail are off, and CMOUT and
* the PMOS mirror gates go to VCC.
xmoq   VBQ   PD    VEE   VEE  sg13_lv_nmos w=1u     l=0.13u ng=1   as=0.34p     ad=0.34p     ps=2.68u     pd=2.68u
xmoc   CMOUT pdb   VCC   VCC  sg13_lv_pmos w=1u     l=0.13u ng=1   as=0.34p     ad=0.34p     ps=2.68u     pd=2.68u
xmom   dmi   pdb   VCC   VCC  sg13_lv_pmos w=1u     l=0.13u ng=1   as=0.34p     ad=0.34p     ps=2.68u     pd=2.68u
xmon   dma   pdb   VCC   VCC  sg13_lv_pmos w=1u     l=0.13u ng=1   as=0.34p     ad=0.34p     ps=2.68u     pd=2.68u
xmoe   dnd   PD    VEE   VEE  sg13_lv_nmos w=1u     l=0.13u ng=1   as=0.34p     ad=0.34p     ps=2.68u     pd=2.68u
xmod   dcm   pdb   VCC   VCC  sg13_lv_pmos w=1u     l=0.13u ng=1   as=0.34p     ad=0.34p     ps=2.68u     pd=2.68u
* Every NMOS tail and their diode share the source node ts, which xmts
* opens in power-down. With the tails' sources at VEE, xmt leaked 22 uA at
* ff and 125 C under the pair, whose gates the feeds hold at VCC. xmts
* drops 6 to 9 mV at the 3.7 to 4.9 mA of all the tails, the same for the
* diode and its copies.
xmts   ts    pdb   VEE   VEE  sg13_lv_nmos w=400u   l=0.13u ng=100 as=68p       ad=68p       ps=434u      pd=434u
xmot   vbt   PD    VEE   VEE  sg13_lv_nmos w=1u     l=0.13u ng=1   as=0.34p     ad=0.34p     ps=2.68u     pd=2.68u

* The outputs and XP and XN are left to the feeds, which pull them to VCC
* with no current once the quad and the pair are off.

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
