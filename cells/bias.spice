* ===========================================================================
* bias.spice: mirror bias cell with trim and power-down
* ===========================================================================

.subckt bias IREF PD TRIM0 TRIM1 TRIM2 VBG VBP VBN VCM VCC VEE

* Every mirror and cascode keeps VDS at least 50 mV above VDSAT at the
* sign-off and crossed corners. Switches, inverters and the start-up
* kick's comparator (xkc, xk, xks) are not current sources and are left out.

* ---------------------------------------------------------------------------
* Reference input
* ---------------------------------------------------------------------------
* PD opens the reference path here, so the bench's reference mirror runs
* into its rail and IREF carries only leakage. The pin sits at 0.55 V to
* 0.95 V, so both halves of the gate are needed.
xsrp   reference     PD            IREF          VCC           sg13_lv_pmos  w=32u  l=0.13u ng=8  as=10.88p ad=10.88p ps=69.44u pd=69.44u
xsrn   reference     pd_bar        IREF          VEE           sg13_lv_nmos  w=16u  l=0.13u ng=4  as=5.44p  ad=5.44p  ps=34.72u pd=34.72u
xsrl   reference     PD            VEE           VEE           sg13_lv_nmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ---------------------------------------------------------------------------
* Reference mirror
* ---------------------------------------------------------------------------
* The master's cascode cannot have its drain at the mirror gate: at ff,
* 1.14 V and 125 C the gate is 0.26 V, less than the two VDSAT and their
* margins. A follower from VCC drives the gate one VGS below the reference
* node instead, which leaves the cascode 0.2 V at least. At release the
* follower charges the 74 um2 of mirror gate from VCC, and it lets go as
* the master takes the reference current, so no charge comes from the
* 100 uA. xrf sets 110 to 160 uA of follower current. A PMOS switch in the
* follower's drain would save the 2 uA that it leaks in power-down at ff
* and 125 C, but made the operating point fail with KLU at slow MOS, 1.14 V
* and -40 C.
xmf    VCC           reference     mirror_gate   VEE           sg13_lv_nmos  w=44u  l=0.5u  ng=11 as=14.96p ad=14.96p ps=95.48u pd=95.48u
xrf    mirror_gate   VEE           VEE                         rppd          w=1u   l=9.6u

* 0.5 pF makes the reference node the loop's dominant pole. Without it
* the master rings for 10 ns after release, undershooting to 0.21 V.
xcref  reference     VEE                                       cap_cmim      w=18u  l=18u

* The clamp is a switch at VCC. At the cold corners, where the reference
* node rises to 0.93 V, it holds the master's cascode drain near 0.6 V, as
* the copies' drains are, so the cascode's DIBL does not skew the copies.
xscl   reference     pd_bar        master_drain  VEE           sg13_lv_nmos  w=32u  l=0.13u ng=8  as=10.88p ad=10.88p ps=69.44u pd=69.44u
xmc0   master_drain  cascode_gate  sink0         VEE           sg13_lv_nmos  w=128u l=0.25u ng=32 as=43.52p ad=43.52p ps=277.8u pd=277.8u

* One 4u/0.5u finger carries 12.5 uA: a tenth of the old gate area. The
* short gate keeps VDSAT to 0.18 V at 125 C, and the cascodes hold the
* copies within 1.2% of the master.
xmn0   sink0         mirror_gate   mirror_source VEE           sg13_lv_nmos  w=32u  l=0.5u  ng=8  as=10.88p ad=10.88p ps=69.44u pd=69.44u
xmn1   sink1         mirror_gate   mirror_source VEE           sg13_lv_nmos  w=16u  l=0.5u  ng=4  as=5.44p  ad=5.44p  ps=34.72u pd=34.72u
xmn2   sink2         mirror_gate   mirror_source VEE           sg13_lv_nmos  w=40u  l=0.5u  ng=10 as=13.6p  ad=13.6p  ps=86.8u  pd=86.8u
xmn3   sink3         mirror_gate   mirror_source VEE           sg13_lv_nmos  w=16u  l=0.5u  ng=4  as=5.44p  ad=5.44p  ps=34.72u pd=34.72u
xmn4   sink4         mirror_gate   mirror_source VEE           sg13_lv_nmos  w=16u  l=0.5u  ng=4  as=5.44p  ad=5.44p  ps=34.72u pd=34.72u
xmn5   sink5         mirror_gate   mirror_source VEE           sg13_lv_nmos  w=4u   l=0.5u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* Cascodes at 128u/0.25u per 100 uA. xmc4 holds the VCM current to the
* mirror's accuracy, because the TIA's feeds are ratioed to it: without a
* cascode xmn4 sat at twice the master's VDS and passed 13% more.
xmc1   VBP           cascode_gate  sink1         VEE           sg13_lv_nmos  w=64u  l=0.25u ng=16 as=21.76p ad=21.76p ps=138.9u pd=138.9u
xmc2   replica_gate  cascode_gate  sink2         VEE           sg13_lv_nmos  w=160u l=0.25u ng=40 as=54.4p  ad=54.4p  ps=347.2u pd=347.2u
xmc3   vbn_gate      cascode_gate  sink3         VEE           sg13_lv_nmos  w=64u  l=0.25u ng=16 as=21.76p ad=21.76p ps=138.9u pd=138.9u
xmc4   VCM           cascode_gate  sink4         VEE           sg13_lv_nmos  w=64u  l=0.25u ng=16 as=21.76p ad=21.76p ps=138.9u pd=138.9u
xmc5   kick_sense    cascode_gate  sink5         VEE           sg13_lv_nmos  w=16u  l=0.25u ng=4  as=5.44p  ad=5.44p  ps=34.72u pd=34.72u

* ---------------------------------------------------------------------------
* Cascode gate
* ---------------------------------------------------------------------------
* The sinks' VDSAT rises from 0.12 V at -40 C to 0.18 V at 125 C. A narrow
* diode of the cascode's own type, 21 times as dense, on a small rppd puts
* the sinks at that VDSAT plus 70 to 95 mV, because the density term grows
* with temperature. 25 uA from a copy of the mirror feeds it.
xmn6   replica_bias  mirror_gate   mirror_source VEE           sg13_lv_nmos  w=8u   l=0.5u  ng=2  as=2.72p  ad=2.72p  ps=17.36u pd=17.36u
xmp6   replica_bias  replica_bias  VCC           VCC           sg13_lv_pmos  w=16u  l=0.5u  ng=4  as=5.44p  ad=5.44p  ps=34.72u pd=34.72u
xmp7   cascode_gate  replica_bias  VCC           VCC           sg13_lv_pmos  w=16u  l=0.5u  ng=4  as=5.44p  ad=5.44p  ps=34.72u pd=34.72u
xmcr   cascode_gate  cascode_gate  replica_source VEE          sg13_lv_nmos  w=1.5u l=0.25u ng=1  as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
xrp    replica_source replica_low  VEE                         rppd          w=1u   l=1.5u

* ---------------------------------------------------------------------------
* Power-down of the mirror
* ---------------------------------------------------------------------------
* The cascode gate is held at VCC in power-down, so the cascodes are on at
* release and only the mirror gate has to move. The mirror's common source
* switch then stops the 8 uA that the mirror would leak at ff and 125 C
* into the pulled-up lines. xrsm keeps that node defined with PD high and
* lets the leakage lift it by a few tens of mV, which stops it.
xscp   cascode_gate  pd_bar        VCC           VCC           sg13_lv_pmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* Nodes that lie between open switches in power-down are held, the
* master's cascode drain at VEE and the replica bias at VCC. Left floating,
* they made the power-down operating point fail with KLU at slow MOS,
* 1.14 V and -40 C, and at ff, 1.14 V and 125 C.
xsml   master_drain  PD            VEE           VEE           sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xsbh   replica_bias  pd_bar        VCC           VCC           sg13_lv_pmos  w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xsrs   replica_low   pd_bar        VEE           VEE           sg13_lv_nmos  w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
xsm    mirror_source pd_bar        VEE           VEE           sg13_lv_nmos  w=200u l=0.13u ng=50 as=68p    ad=68p    ps=434u   pd=434u
xrsm   mirror_source VEE           VEE                         rppd          w=0.5u l=38u

* ---------------------------------------------------------------------------
* VBN source
* ---------------------------------------------------------------------------
* Wide enough that vbn_gate leaves xmc3 its margin at slow_cold
xmp0   vbn_gate      vbn_gate      VCC           VCC           sg13_lv_pmos  w=16u  l=0.5u  ng=4  as=5.44p  ad=5.44p  ps=34.72u pd=34.72u
xmp1   VBN           vbn_gate      VCC           VCC           sg13_lv_pmos  w=32u  l=0.5u  ng=8  as=10.88p ad=10.88p ps=69.44u pd=69.44u

* ---------------------------------------------------------------------------
* TIA reference devices
* ---------------------------------------------------------------------------
* The TIA mirrors these two with the same l.
xmnd   VBN           VBN           VEE           VEE           sg13_lv_nmos  w=4u   l=0.5u  ng=2  as=1.36p  ad=1.36p  ps=9.36u  pd=9.36u

* VBP biases only the TIA's tail reference, which copies this diode 1:1 at
* 50 uA. The TIA's feeds are resistors, so VBP needs no copy at their VSD,
* and the small gate lets VBP fall from VCC within a few ns at release.
xmpd   VBP           VBP           VCC           VCC           sg13_lv_pmos  w=48u  l=0.25u ng=6  as=10.88p ad=8.16p  ps=66.72u pd=50.04u

* ---------------------------------------------------------------------------
* VCM drop
* ---------------------------------------------------------------------------
* 50 uA in about 6 kohm of rppd gives 0.30 V and follows the resistor corner.
* The TIA's feeds are twenty of this resistor, so their current is twenty
* times this one's. The filter capacitor is small, so VCM settles in about
* 10 ns after PD.
xrcm   VCC           VCM           VEE                         rppd          w=1u   l=21.8u
xccm   VCM           VCC                                       cap_cmim      w=12u  l=12u

* ---------------------------------------------------------------------------
* Replica feed and trim legs
* ---------------------------------------------------------------------------
* One 80u/1.5u unit carries 60 uA, so code 4 puts 10 units (600 uA) into
* the replica. The 1.5u length keeps VSD 53 mV above VDSAT at slow_cold,
* where VCC - VBG is 0.21 V, and cuts the gate that the kick pulls down by a
* quarter. 1u gives 70 mV, but then the legs drive VBG so hard in the first
* iterations from zero that the gm pair's self-heating returns NaN and the
* operating point fails with KLU. The master is two units at 125 uA; with
* four it failed in the same way.
xmpr   replica_gate  replica_gate  source_master VCC           sg13_lv_pmos  w=160u l=1.5u  ng=16 as=54.4p  ad=54.4p  ps=330.9u pd=330.9u
xmpb   VBG           replica_gate  source_base   VCC           sg13_lv_pmos  w=480u l=1.5u  ng=48 as=163.2p ad=163.2p ps=992.6u pd=992.6u
xmpt0  VBG           replica_gate  source0       VCC           sg13_lv_pmos  w=80u  l=1.5u  ng=8  as=27.2p  ad=27.2p  ps=165.4u pd=165.4u
xmpt1  VBG           replica_gate  source1       VCC           sg13_lv_pmos  w=160u l=1.5u  ng=16 as=54.4p  ad=54.4p  ps=330.9u pd=330.9u
xmpt2  VBG           replica_gate  source2       VCC           sg13_lv_pmos  w=320u l=1.5u  ng=32 as=108.8p ad=108.8p ps=661.8u pd=661.8u

* Trim bits switch the legs at their sources, since a gate switch sits near
* threshold at slow_cold and settles in microseconds. Every unit, the master
* included, has 20u of switch a unit, so the switch drops cancel.
xsw    source_master VEE           VCC           VCC           sg13_lv_pmos  w=40u  l=0.13u ng=4  as=13.6p  ad=13.6p  ps=82.72u pd=82.72u
xswb   source_base   VEE           VCC           VCC           sg13_lv_pmos  w=120u l=0.13u ng=12 as=40.8p  ad=40.8p  ps=248.2u pd=248.2u
xsw0   source0       trim0_bar     VCC           VCC           sg13_lv_pmos  w=20u  l=0.13u ng=2  as=6.8p   ad=6.8p   ps=41.36u pd=41.36u
xsw1   source1       trim1_bar     VCC           VCC           sg13_lv_pmos  w=40u  l=0.13u ng=4  as=13.6p  ad=13.6p  ps=82.72u pd=82.72u
xsw2   source2       trim2_bar     VCC           VCC           sg13_lv_pmos  w=80u  l=0.13u ng=8  as=27.2p  ad=27.2p  ps=165.4u pd=165.4u

* Start-up pull-down. replica_gate carries about 1800 um2 of gate and sits
* at VCC in power-down. xk pulls it down until the master runs at 80% of its
* 125 uA, when xkc outruns the 12.5 uA of xmn5 and turns xk off. The
* master then settles the rest with the gm of 125 uA. xkh holds kick_sense
* low through power-down, so the kick starts armed whatever the mirror
* gate does at release.
xkc    kick_sense    replica_gate  VCC           VCC           sg13_lv_pmos  w=21u  l=1.5u  ng=2  as=7.14p  ad=7.14p  ps=43.4u  pd=43.4u
xk     kick_drain    kick_sense    replica_gate  VCC           sg13_lv_pmos  w=40u  l=0.13u ng=4  as=10.9p  ad=10.9p  ps=86.7u  pd=86.7u
xks    kick_drain    pd_bar        VEE           VEE           sg13_lv_nmos  w=20u  l=0.13u ng=4  as=5.44p  ad=5.44p  ps=43.4u  pd=43.4u
xkh    kick_sense    PD            VEE           VEE           sg13_lv_nmos  w=0.5u l=0.13u ng=1  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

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
* pd_bar drives about 330u of switch gate, so the inverter is 8u/4u.
xpip   pd_bar        PD            VCC           VCC           sg13_lv_pmos  w=8u   l=0.13u ng=2  as=2.72p  ad=2.72p  ps=17.36u pd=17.36u
xpin   pd_bar        PD            VEE           VEE           sg13_lv_nmos  w=4u   l=0.13u ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

xsbg   VBG           PD            VEE           VEE           sg13_lv_nmos  w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xsbn   VBN           PD            VEE           VEE           sg13_lv_nmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xsbp   VBP           pd_bar        VCC           VCC           sg13_lv_pmos  w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xsgt   replica_gate  pd_bar        VCC           VCC           sg13_lv_pmos  w=2u   l=0.13u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xsfd   vbn_gate      pd_bar        VCC           VCC           sg13_lv_pmos  w=1u   l=0.13u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

.ends bias
