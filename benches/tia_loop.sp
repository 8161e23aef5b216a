tia_loop
* ===========================================================================
* tia_loop.sp: IF buffer loop gains and transimpedance
* ===========================================================================

* ---------------------------------------------------------------------------
* Supply and references
* ---------------------------------------------------------------------------
vcc    VCC   0     {vdd}
vcm    VCM   0     {vdd-0.3}
vpd    pdin  0     0
rpd    pdin  PD    1k

ibp    VBP   0     100u
xmbp   VBP   VBP   VCC   VCC  sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.4u pd=8.68u
ibn    VCC   VBN   100u
xmbn   VBN   VBN   0     0    sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* ---------------------------------------------------------------------------
* Quad and its surroundings
* ---------------------------------------------------------------------------
xq     LOP   LON   S1    S2    XP    XN    VBQ   0     quad
xx     VCC   VCC   VCC   S1    S2    CT2         xfmr
xreq   CT2   0     0           rsil  w=4u  l=5u

* 1 pF is a short at 77 GHz, the size of an LO coupling capacitor
clop   LOP   0     1p
clon   LON   0     1p

* hold current, zero with the LO off
ihp    0     LOP   dc 0
ihn    LON   0     dc 0

* ---------------------------------------------------------------------------
* Load and IF test current
* ---------------------------------------------------------------------------
cl     IFP   IFN   0.5p
iif    XN    XP    dc 0 ac 0

* ---------------------------------------------------------------------------
* Loop breaks
* ---------------------------------------------------------------------------
* Each break takes a series voltage and a shunt current injection, for
* Tian's method. The differential pair is driven in antiphase.
vdp    GATEP XP    dc 0 ac 0
vdn    GATEN XN    dc 0 ac 0
idp    0     GATEP dc 0 ac 0
idn    0     GATEN dc 0 ac 0

vcl    SINKG CMOUT dc 0 ac 0
icl    0     SINKG dc 0 ac 0

vcq    VBQ   VBQT  dc 0 ac 0
icq    0     VBQ   dc 0 ac 0

xdut   XP XN GATEP GATEN IFP IFN VBQT CMOUT SINKG VBP VBN VCM PD VCC 0 tia_core

.control
set noaskquit
let status = 1
let worst = 1000

foreach point 1 2
  set pname = lo_off
  if $point = 2
    set pname = pair_on
    alter ihp dc = 190u
    alter ihn dc = 190u
  end
  op

  foreach loop 1 2 3
    set lname = diff
    if $loop = 2
      set lname = ocm
    end
    if $loop = 3
      set lname = icm
    end

    * voltage injection
    if $loop = 1
      alter vdp acmag = 1
      alter vdn acmag = 1
      alter vdn acphase = 180
    end
    if $loop = 2
      alter vcl acmag = 1
    end
    if $loop = 3
      alter vcq acmag = 1
    end
    ac dec 20 10k 100g
    if $loop = 1
      let tv = -(v(xp) - v(xn)) / (v(gatep) - v(gaten))
    end
    if $loop = 2
      let tv = -v(cmout) / v(sinkg)
    end
    if $loop = 3
      let tv = -v(vbqt) / v(vbq)
    end
    set vplot = $curplot
    alter vdp acmag = 0
    alter vdn acmag = 0
    alter vcl acmag = 0
    alter vcq acmag = 0

    * current injection
    if $loop = 1
      alter idp acmag = 1
      alter idn acmag = 1
      alter idn acphase = 180
    end
    if $loop = 2
      alter icl acmag = 1
    end
    if $loop = 3
      alter icq acmag = 1
    end
    ac dec 20 10k 100g
    if $loop = 1
      let iy = i(vdp) - i(vdn)
      let ti = iy / (2 - iy)
    end
    if $loop = 2
      let ti = i(vcl) / (1 - i(vcl))
    end
    if $loop = 3
      let ti = i(vcq) / (1 - i(vcq))
    end
    alter idp acmag = 0
    alter idn acmag = 0
    alter icl acmag = 0
    alter icq acmag = 0

    * loop gain, worst of its 0 dB crossings
    let tv = {$vplot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    let f = real(frequency)
    let n = length(tdb)
    let ugf = 0
    let pm = 1000
    let k = 1
    while k < n
      if tdb[k] <= 0
        if tdb[k-1] > 0
          let x = tdb[k-1] / (tdb[k-1] - tdb[k])
          let ugf = f[k-1] * (f[k] / f[k-1]) ^ x
          let crossing = 180 + tph[k-1] + x * (tph[k] - tph[k-1])
          if crossing < pm
            let pm = crossing
          end
        end
      end
      let k = k + 1
    end

    * A loop with positive feedback at DC starts near 180 degrees.
    if abs(tph[0]) > 90
      let ugf = 0
    end

    if ugf = 0
      echo error: tia_loop {$lname} {$pname}, no 0 dB crossing with negative feedback
      let status = 0
    else
      let ugf_ghz = ugf / 1e9
      echo pm_{$lname}_{$pname}_deg = $&pm
      echo ugf_{$lname}_{$pname}_ghz = $&ugf_ghz
      if pm < worst
        let worst = pm
      end
    end
    setplot const
  end
end

if status = 1
  echo "phase_margin_deg = $&worst"
else
  echo error: tia_loop, a loop was not measured, no phase margin is given
end

* transimpedance with Q3 and Q6 still held on
* iif drives 1 A into XP and 1 A out of XN, a differential current of 2 A
alter iif acmag = 1
ac lin 9 100meg 500meg
let zt = mag(v(ifp) - v(ifn)) / 2
let zt100 = zt[0]
let zt500 = zt[8]
let droop = abs(db(zt500 / zt100))
echo "zt100_ohm = $&zt100"
echo "zt500_ohm = $&zt500"
echo "droop_db = $&droop"
.endc
.end
