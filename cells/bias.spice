* ===========================================================================
* bias.spice: mirror bias cell with trim and power-down
* ===========================================================================

.subckt bias IREF PD TRIM0 TRIM1 TRIM2 VBG VBP VBN VCM VCC VEE

* ---------------------------------------------------------------------------
* Reference mirror
* ---------------------------------------------------------------------------
* IREF is the cell's only bias, so it has no second state and needs no
* start-up circuit. One 4u/2u finger carries 6.25 uA, low enough for the
* master to saturate near 0.2 V and leave the copy under VBP room for its
* cascode at slow_hot.
xmn0   sink0         mirror_gate   VEE           VEE           sg13_lv_nmos  w=64u  l=2u    ng=16 as=21.76p ad=21.76p ps=138.9u pd=138.9u
xmn1   sink1         mirror_gate   VEE           VEE           sg13_lv_nmos  w=64u  l=2u    ng=16 as=21.76p ad=21.76p ps=138.9u pd=138.9u
xmn2   sink2         mirror_gate   VEE           VEE           sg13_lv_nmos  w=160u l=2u    ng=40 as=54.4p  ad=54.4p  ps=347.2u pd=347.2u
xmn3   sink3         mirror_gate   VEE           VEE           sg13_lv_nmos  w=32u  l=2u    ng=8  as=10.88p ad=10.88p ps=69.44u pd=69.44u
xmn4   sink4         mirror_gate   VEE           VEE           sg13_lv_nmos  w=32u  l=2u    ng=8  as=10.88p ad=10.88p ps=69.44u pd=69.44u

* Low-voltage cascodes hold every sink at the master's VDS, because VBP
* runs from 0.28 V at slow_hot to 0.54 V at fast_cold. xmsh lifts IREF,
* the cascode gate, one VGS above the mirror gate. That VGS, 0.29 V at
* fast_hot_low to 0.48 V at slow_cold, keeps both the master's cascode and
* the copy under VBP saturated.
xmsh   IREF          IREF          mirror_gate   VEE           sg13_lv_nmos  w=32u  l=0.5u  ng=8  as=10.88p ad=10.88p ps=69.44u pd=69.44u
xmc0   mirror_gate   IREF          sink0         VEE           sg13_lv_nmos  w=32u  l=0.13u ng=8  as=6.8p   ad=5.44p  ps=43.4u  pd=34.72u

* The copies' cascodes are the power-down switches. Their gate is pulled to
* VEE in power-down, so the sinks are cut at their drains and IREF keeps
* its master.
xmc1   VBP           cascode_gate  sink1         VEE           sg13_lv_nmos  w=32u  l=0.13u ng=8  as=6.8p   ad=5.44p  ps=43.4u  pd=34.72u
xmc2   replica_gate  cascode_gate  sink2         VEE           sg13_lv_nmos  w=80u  l=0.13u ng=20 as=14.96p ad=13.6p  ps=95.48u pd=86.8u
xmc3   vbn_gate      cascode_gate  sink3         VEE           sg13_lv_nmos  w=16u  l=0.13u ng=4  as=4.08p  ad=2.72p  ps=26.04u pd=17.36u
xmc4   vbp_cascode   cascode_gate  sink4         VEE           sg13_lv_nmos  w=16u  l=0.13u ng=4  as=4.08p  ad=2.72p  ps=26.04u pd=17.36u

* Trip current of the start-up pull-down. Its cascode stays on in
* power-down, as the master's does, so that kick_sense starts low.
xmn5   sink5         mirror_gate   VEE           VEE           sg13_lv_nmos  w=8u   l=2u    ng=2  as=2.72p  ad=2.72p  ps=17.36u pd=17.36u
xmc5   kick_sense    IREF          sink5         VEE           sg13_lv_nmos  w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ---------------------------------------------------------------------------
* VBN source
* ---------------------------------------------------------------------------
* half-size master at 50 uA, same finger as the TIA reference
xmp0   vbn_gate      vbn_gate      VCC           VCC           sg13_lv_pmos  w=4u   l=0.5u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xmp1   VBN           vbn_gate      VCC           VCC           sg13_lv_pmos  w=8u   l=0.5u  ng=2  as=2.72p  ad=2.72p  ps=17.36u pd=17.36u

* ---------------------------------------------------------------------------
* TIA reference devices
* ---------------------------------------------------------------------------
* The TIA mirrors these two with the same l.
xmnd   VBN           VBN           VEE           VEE           sg13_lv_nmos  w=4u   l=0.5u  ng=2  as=1.36p  ad=1.36p  ps=9.36u  pd=9.36u

* The VBP reference runs at the feeds' own VSD. Its cascode gate sits one
* VSG below VCM, from a half-width diode that carries the VCM current, so
* the reference drain (vbp_drain) follows VCM at every corner.
xmpd   vbp_drain     VBP           VCC           VCC           sg13_lv_pmos  w=8u   l=0.5u  ng=2  as=2.72p  ad=2.72p  ps=17.36u pd=17.36u
xmpc   VBP           vbp_cascode   vbp_drain     VCC           sg13_lv_pmos  w=32u  l=0.5u  ng=8  as=10.88p ad=10.88p ps=69.44u pd=69.44u
xmpe   vbp_cascode   vbp_cascode   VCM           VCC           sg13_lv_pmos  w=16u  l=0.5u  ng=4  as=5.44p  ad=5.44p  ps=34.72u pd=34.72u

* ---------------------------------------------------------------------------
* VCM drop
* ---------------------------------------------------------------------------
* 50 uA in about 6 kohm of rppd gives 0.30 V and follows the resistor corner.
* The filter capacitor is small, so VCM settles in about 10 ns after PD.
xrcm   VCC           VCM           VEE                         rppd          w=1u   l=21.8u
xccm   VCM           VCC                                       cap_cmim      w=12u  l=12u

* ---------------------------------------------------------------------------
* Replica feed and trim legs
* ---------------------------------------------------------------------------
* One 80u/2u unit carries 60 uA, so code 4 puts 10 units (600 uA) into the
* replica. Wide long devices stay saturated with VCC - VBG near 0.2 V. The
* master is four units at 250 uA, for the gm that settles replica_gate after
* power-down.
xmpr   replica_gate  replica_gate  source_master VCC           sg13_lv_pmos  w=320u l=2u    ng=32 as=108.8p ad=108.8p ps=661.8u pd=661.8u
xmpb   VBG           replica_gate  source_base   VCC           sg13_lv_pmos  w=480u l=2u    ng=48 as=163.2p ad=163.2p ps=992.6u pd=992.6u
xmpt0  VBG           replica_gate  source0       VCC           sg13_lv_pmos  w=80u  l=2u    ng=8  as=27.2p  ad=27.2p  ps=165.4u pd=165.4u
xmpt1  VBG           replica_gate  source1       VCC           sg13_lv_pmos  w=160u l=2u    ng=16 as=54.4p  ad=54.4p  ps=330.9u pd=330.9u
xmpt2  VBG           replica_gate  source2       VCC           sg13_lv_pmos  w=320u l=2u    ng=32 as=108.8p ad=108.8p ps=661.8u pd=661.8u

* Trim bits switch the legs at their sources, since a gate switch sits near
* threshold at slow_cold and settles in microseconds. Every unit, the master
* included, has 20u of switch a unit, so the switch drops cancel.
xsw    source_master VEE           VCC           VCC           sg13_lv_pmos  w=80u  l=0.13u ng=8  as=27.2p  ad=27.2p  ps=165.4u pd=165.4u
xswb   source_base   VEE           VCC           VCC           sg13_lv_pmos  w=120u l=0.13u ng=12 as=40.8p  ad=40.8p  ps=248.2u pd=248.2u
xsw0   source0       trim0_bar     VCC           VCC           sg13_lv_pmos  w=20u  l=0.13u ng=2  as=6.8p   ad=6.8p   ps=41.36u pd=41.36u
xsw1   source1       trim1_bar     VCC           VCC           sg13_lv_pmos  w=40u  l=0.13u ng=4  as=13.6p  ad=13.6p  ps=82.72u pd=82.72u
xsw2   source2       trim2_bar     VCC           VCC           sg13_lv_pmos  w=80u  l=0.13u ng=8  as=27.2p  ad=27.2p  ps=165.4u pd=165.4u

* Start-up pull-down. replica_gate carries about 2700 um2 of gate and sits
* at VCC in power-down. xk pulls it down until the master runs at 80% of its
* 250 uA, when xkc outruns the 12.5 uA of xmn5 and turns xk off. The
* master then settles the rest with the gm of 250 uA.
xkc    kick_sense    replica_gate  VCC           VCC           sg13_lv_pmos  w=21u  l=2u    ng=2  as=7.14p  ad=7.14p  ps=43.4u  pd=43.4u
xk     kick_drain    kick_sense    replica_gate  VCC           sg13_lv_pmos  w=40u  l=0.13u ng=4  as=10.9p  ad=10.9p  ps=86.7u  pd=86.7u
xks    kick_drain    pd_bar        VEE           VEE           sg13_lv_nmos  w=20u  l=0.13u ng=4  as=5.44p  ad=5.44p  ps=43.4u  pd=43.4u

* trim bit inverters
xip0   trim0_bar     TRIM0         VCC           VCC           sg13_lv_pmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xin0   trim0_bar     TRIM0         VEE           VEE           sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xip1   trim1_bar     TRIM1         VCC           VCC           sg13_lv_pmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xin1   trim1_bar     TRIM1         VEE           VEE           sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xip2   trim2_bar     TRIM2         VCC           VCC           sg13_lv_pmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xin2   trim2_bar     TRIM2         VEE           VEE           sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ---------------------------------------------------------------------------
* gm replica
* ---------------------------------------------------------------------------
* Nx = 1 at a quarter of the gm current runs at the gm device's own current
* density, so VBE tracks without a VT ln(ratio) error over temperature. The
* emitter and base resistors are four series copies of the gm stage's own.
* This costs 0.85 mA with the master, above the 0.5 mA target for the cell.
xq0    VBG           base          emitter       VEE           npn13G2       Nx=1
xre1   emitter       e1            VEE                         rsil          w=4u   l=1.6u
xre2   e1            e2            VEE                         rsil          w=4u   l=1.6u
xre3   e2            e3            VEE                         rsil          w=4u   l=1.6u
xre4   e3            VEE           VEE                         rsil          w=4u   l=1.6u
xrb1   VBG           b1            VEE                         rppd          w=0.5u l=3.6u
xrb2   b1            b2            VEE                         rppd          w=0.5u l=3.6u
xrb3   b2            b3            VEE                         rppd          w=0.5u l=3.6u
xrb4   b3            base          VEE                         rppd          w=0.5u l=3.6u

* Bypass the 8 kohm base string so the diode loop has a single pole at VBG
xcrb   VBG           base                                      cap_cmim      w=20u  l=20u
xcbg   VBG           VEE                                       cap_cmim      w=26u  l=26u

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
xpip   pd_bar        PD            VCC           VCC           sg13_lv_pmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xpin   pd_bar        PD            VEE           VEE           sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* The cascode gate inverter runs from IREF, which is the gate's level.
xscp   cascode_gate  PD            IREF          VCC           sg13_lv_pmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xscn   cascode_gate  PD            VEE           VEE           sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* IREF keeps its path to VEE, so the bench source never opens
xsbg   VBG           PD            VEE           VEE           sg13_lv_nmos  w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xsbn   VBN           PD            VEE           VEE           sg13_lv_nmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xsbp   VBP           pd_bar        VCC           VCC           sg13_lv_pmos  w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xsgt   replica_gate  pd_bar        VCC           VCC           sg13_lv_pmos  w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xsfd   vbn_gate      pd_bar        VCC           VCC           sg13_lv_pmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends bias
