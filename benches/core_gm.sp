core gm-stage current bench

* ===========================================================================
* core_gm.sp: gm-stage current of the core alone at trim code 4
* ===========================================================================

* ---------------------------------------------------------------------------
* Supplies and pins
* ---------------------------------------------------------------------------
vsupply   vcc       0         {vdd}
vref      vref      0         {vdd}
iref      vref      iref      100u
vpd       pd        0         0
vtrim0    trim0     0         0
vtrim1    trim1     0         0
vtrim2    trim2     0         {vdd}

* ---------------------------------------------------------------------------
* Primary centre tap
* ---------------------------------------------------------------------------
* Each collector is fed from VCC through its own meter and 100 pH, a stand-in
* for half the primary at DC.
vcolp     vcc       tapp      0
vcoln     vcc       tapn      0
lhalfp    tapp      c1p       100p
lhalfn    tapn      c1n       100p

* ---------------------------------------------------------------------------
* Quad held off
* ---------------------------------------------------------------------------
* VBQ on VEE keeps the quad off, so all of REQ's current is the gm stage's
* leakage. The secondary halves return S1 and S2 to CT2.
vbq       vbq       0         0
rhalf1    s1        ct2       1
rhalf2    s2        ct2       1

xdut      rfp rfn lop lon c1p c1n s1 s2 ct2 vcc vcc vbq iref pd trim0 trim1 trim2
+         vbp vbn vcm vcc 0                           core

.control
option method=gear reltol=1e-4
save i(vcolp) i(vcoln)
tran 1n 200n

* ---------------------------------------------------------------------------
* Collector currents after 150 ns
* ---------------------------------------------------------------------------
let failed = 0
let sentinel = -1e30
let ip = sentinel
meas tran ip avg i(vcolp) from=150n to=200n
let in = sentinel
meas tran in avg i(vcoln) from=150n to=200n
foreach name ip in
  if $name < -1e29
    echo "core_gm measure $name failed"
    let failed = failed + 1
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
if failed = 0
  let gm_ma = (ip + in) / 2 * 1e3
  let imbalance_pct = abs(ip - in) / (ip + in) * 200
  echo "gm_ma = $&gm_ma"
  echo "gm_imbalance_pct = $&imbalance_pct"
else
  echo "core_gm: $&failed measures failed, no figures"
end
.endc

.end
