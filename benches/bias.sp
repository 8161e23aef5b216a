bias cell bench

* ===========================================================================
* bias.sp: bias cell currents, trim law and power-down
* ===========================================================================

.include benches/sources.spice

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The reference loads and the IREF source have rails of their own, so icc
* holds the cell's current, and ipd the cell's, the gm collectors' and the
* IREF pin's. The controls' own pin drives are left on spare nodes.
vsupply   vcc       0         {vdd}
vcell     vcc       vcc_cell  0
vcol1     vcc       col1      0
vcol2     vcc       col2      0
vload     vload     0         {vdd}
xctl      iref pd_idle t0_idle t1_idle t2_idle                 controls  code=4 pd=0

* ---------------------------------------------------------------------------
* Control pins
* ---------------------------------------------------------------------------
* Code 4 to 0.3 us, codes 0 to 7 for 0.25 us each, then code 4 with PD high
* from 2.3 to 2.7 us and released until 3 us
vpd       pd_src    0         pwl(0 0 2.3u 0 2.30005u {vdd} 2.7u {vdd} 2.70005u 0)
vtrim0    trim0_src 0         pwl(0 0 0.55u 0 0.55005u {vdd} 0.8u {vdd} 0.80005u 0 1.05u 0 1.05005u {vdd}
+                              1.3u {vdd} 1.30005u 0 1.55u 0 1.55005u {vdd} 1.8u {vdd} 1.80005u 0
+                              2.05u 0 2.05005u {vdd} 2.3u {vdd} 2.30005u 0)
vtrim1    trim1_src 0         pwl(0 0 0.8u 0 0.80005u {vdd} 1.3u {vdd} 1.30005u 0 1.8u 0 1.80005u {vdd}
+                              2.3u {vdd} 2.30005u 0)
vtrim2    trim2_src 0         pwl(0 {vdd} 0.3u {vdd} 0.30005u 0 1.3u 0 1.30005u {vdd})
rpd       pd_src    pd        1k
rtrim0    trim0_src trim0     1k
rtrim1    trim1_src trim1     1k
rtrim2    trim2_src trim2     1k

* ---------------------------------------------------------------------------
* Device under test and loads
* ---------------------------------------------------------------------------
xdut      iref pd trim0 trim1 trim2 vbg vbp vbn vcm vcc_cell 0  bias
xgm       rfp rfn col1 col2 vbg 0                               gm_stage

* Copies of the TIA reference devices read the VBP and VBN currents. The
* VBP copy is xmpd's size, which carries 92 of the reference's 100 uA, and
* has its drain at VCM, as the feeds do, through a bench buffer.
evcm      vcm_copy  0         vcm      0        1
vbp_meter vbp_drain vcm_copy  0
xmp_load  vbp_drain vbp       vload    vload    sg13_lv_pmos  w=96u l=0.25u ng=12 as=19.04p ad=16.32p ps=116.8u pd=100.1u
vbn_meter vload     vbn_drain 0
xmn_load  vbn_drain vbn       0        0        sg13_lv_nmos  w=4u  l=0.5u  ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u

.control
option method=gear reltol=1e-4
save i(vcell) i(vcol1) i(vcol2) i(vbp_meter) i(vbn_meter) i(v.xctl.viref) v(vbg) v(vcm) v(vcc_cell)
tran 1n 3u

* ---------------------------------------------------------------------------
* Running state at code 4
* ---------------------------------------------------------------------------
let failed = 0
let sentinel = -1e30
let icol = (i(vcol1) + i(vcol2)) / 2
let icell = i(vcell)
let drop = v(vcc_cell) - v(vcm)
let ibp = i(vbp_meter)
let ibn = i(vbn_meter)
let ipd = i(vcell) + i(vcol1) + i(vcol2) + i(v.xctl.viref)

let igm = sentinel
meas tran igm avg icol from=0.25u to=0.3u
let vbg_level = sentinel
meas tran vbg_level avg v(vbg) from=0.25u to=0.3u
let vcm_drop = sentinel
meas tran vcm_drop avg drop from=0.25u to=0.3u
let ibp_level = sentinel
meas tran ibp_level avg ibp from=0.25u to=0.3u
let ibn_level = sentinel
meas tran ibn_level avg ibn from=0.25u to=0.3u
let icc = sentinel
meas tran icc avg icell from=0.25u to=0.3u
let ipd_level = sentinel
meas tran ipd_level avg ipd from=2.6u to=2.7u
let iwake = sentinel
meas tran iwake avg icol from=2.95u to=3u

* ---------------------------------------------------------------------------
* Trim codes
* ---------------------------------------------------------------------------
let code_current = vector(8)
let code = 0
while code < 8
  let stop = 0.55u + 0.25u * code
  let start = stop - 0.05u
  let level = sentinel
  meas tran level avg icol from=$&start to=$&stop
  if level < -1e29
    let failed = failed + 1
  end
  let code_current[code] = level
  let code = code + 1
end

foreach name igm vbg_level vcm_drop ibp_level ibn_level icc ipd_level iwake
  if $name < -1e29
    echo "bias measure $name failed"
    let failed = failed + 1
  end
end

* worst deviation of any code from igm x (6 + code) / 10, and worst step
let worst = 0
let worst_step = 0
let code = 0
while code < 8
  let ideal = code_current[4] * (6 + code) / 10
  let error = abs(code_current[code] / ideal - 1) * 100
  if error > worst
    let worst = error
  end
  if code > 0
    let step = (code_current[code] - code_current[code - 1]) / (code_current[4] / 10)
    let step_error = abs(step - 1) * 100
    if step_error > worst_step
      let worst_step = step_error
    end
  end
  let code = code + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
if failed = 0
  let igm_ma = igm * 1e3
  let icc_ma = icc * 1e3
  let ibp_ua = ibp_level * 1e6
  let ibn_ua = ibn_level * 1e6
  let ipd_ua = ipd_level * 1e6
  let iwake_ma = iwake * 1e3
  echo "igm_ma = $&igm_ma"
  echo "vbg_v = $&vbg_level"
  echo "vcm_drop_v = $&vcm_drop"
  echo "ibp_ua = $&ibp_ua"
  echo "ibn_ua = $&ibn_ua"
  echo "icc_ma = $&icc_ma"
  let code0_ma = code_current[0] * 1e3
  let code1_ma = code_current[1] * 1e3
  let code2_ma = code_current[2] * 1e3
  let code3_ma = code_current[3] * 1e3
  let code4_ma = code_current[4] * 1e3
  let code5_ma = code_current[5] * 1e3
  let code6_ma = code_current[6] * 1e3
  let code7_ma = code_current[7] * 1e3
  echo "igm_code0_ma = $&code0_ma"
  echo "igm_code1_ma = $&code1_ma"
  echo "igm_code2_ma = $&code2_ma"
  echo "igm_code3_ma = $&code3_ma"
  echo "igm_code4_ma = $&code4_ma"
  echo "igm_code5_ma = $&code5_ma"
  echo "igm_code6_ma = $&code6_ma"
  echo "igm_code7_ma = $&code7_ma"
  echo "trim_error_pct = $&worst"
  echo "trim_step_error_pct = $&worst_step"
  echo "ipd_ua = $&ipd_ua"
  echo "igm_wake_ma = $&iwake_ma"
else
  echo "bias: $&failed measures failed, no figures"
end
.endc

.end
