* ===========================================================================
* bias.spice: mirror bias cell with trim and power-down
* ===========================================================================

.subckt bias IREF PD TRIM0 TRIM1 TRIM2 VBG VBP VBN VCM VCC VEE

* ---------------------------------------------------------------------------
* Reference mirror
* ---------------------------------------------------------------------------
* IREF is the cell's only bias, so it has no second state and needs no
* start-up circuit. One 4u/2u finger carries 12.5 uA.
xmn0   sink0         IREF          VEE           VEE           sg13_lv_nmos  w=32u  l=2u    ng=8  as=10.88p ad=10.88p ps=69.44u pd=69.44u
xmn1   sink1         IREF          VEE           VEE           sg13_lv_nmos  w=32u  l=2u    ng=8  as=10.88p ad=10.88p ps=69.44u pd=69.44u
xmn2   sink2         IREF          VEE           VEE           sg13_lv_nmos  w=80u  l=2u    ng=20 as=27.2p  ad=27.2p  ps=173.6u pd=173.6u
xmn3   sink3         IREF          VEE           VEE           sg13_lv_nmos  w=16u  l=2u    ng=4  as=5.44p  ad=5.44p  ps=34.72u pd=34.72u
xmn4   sink4         IREF          VEE           VEE           sg13_lv_nmos  w=16u  l=2u    ng=4  as=5.44p  ad=5.44p  ps=34.72u pd=34.72u

* IREF keeps its master in power-down, and the copies are cut at their
* drains. A copy cut at its source pulls IREF down by its gate charge when
* it closes, and the mirror then takes 25 ns to recover at slow_cold.
xsn0   IREF          VCC           sink0         VEE           sg13_lv_nmos  w=8u   l=0.13u ng=2  as=2.72p  ad=1.36p  ps=17.4u  pd=8.68u
xsn1   VBP           pd_bar        sink1         VEE           sg13_lv_nmos  w=8u   l=0.13u ng=2  as=2.72p  ad=1.36p  ps=17.4u  pd=8.68u
xsn2   replica_gate  pd_bar        sink2         VEE           sg13_lv_nmos  w=20u  l=0.13u ng=4  as=5.44p  ad=4.08p  ps=38.7u  pd=26u
xsn3   vbn_gate      pd_bar        sink3         VEE           sg13_lv_nmos  w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xsn4   vbp_cascode   pd_bar        sink4         VEE           sg13_lv_nmos  w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* trip current of the start-up pull-down
xmn5   kick_sense    IREF          VEE           VEE           sg13_lv_nmos  w=4u   l=2u    ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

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
* power-down, and 5% wider than four units to centre the gm current over
* corners, because the feed sink and the gm pair's higher VCE raise it most
* at fast_cold.
xmpr   replica_gate  replica_gate  source_master VCC           sg13_lv_pmos  w=336u l=2u    ng=32 as=114.2p ad=114.2p ps=693.8u pd=693.8u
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

* IREF keeps its path to VEE, so the bench source never opens
xsbg   VBG           PD            VEE           VEE           sg13_lv_nmos  w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xsbn   VBN           PD            VEE           VEE           sg13_lv_nmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xsbp   VBP           pd_bar        VCC           VCC           sg13_lv_pmos  w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xsgt   replica_gate  pd_bar        VCC           VCC           sg13_lv_pmos  w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xsfd   vbn_gate      pd_bar        VCC           VCC           sg13_lv_pmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends bias
