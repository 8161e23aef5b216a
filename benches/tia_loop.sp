tia_loop
* ===========================================================================
* tia_loop.sp: IF buffer loop gains and transimpedance
* ===========================================================================

.include benches/sources.spice

* ---------------------------------------------------------------------------
* Supply and bias cell
* ---------------------------------------------------------------------------
vcc    VCC   0     {vdd}
xctl   IREF  PD    TRIM0 TRIM1 TRIM2  controls  code=4 pd=0
xbias  IREF  PD    TRIM0 TRIM1 TRIM2 VBG VBP VBN VCM VCC 0  bias

* ---------------------------------------------------------------------------
* Quad and its surroundings
* ---------------------------------------------------------------------------
xq     LOP   LON   S1    S2    XP    XN    VBQ   0     quad
xx     VCC   VCC   VCC   S1    S2    CT2         xfmr
xreq   CT2   0     0           rsil  w=4u  l=5u

* LO pins on the bench balun, as in the mixer benches. The balun shorts the
* pins at DC, so a pair is held on by series sources (0.5 V differential,
* 190 uA in each RBQ) rather than by currents.
vlo    los   0     dc 0
rlo    los   loi   100
xblo   loi   lbp   lbn   balun
vhp    LOP   lbp   dc 0
vhn    lbn   LON   dc 0

* coupling capacitors, 1 pF or none
clop   LOP   0     1p
clon   LON   0     1p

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

vcl    LOADG CMOUT dc 0 ac 0
icl    0     LOADG dc 0 ac 0

vcq    VBQ   VBQT  dc 0 ac 0
icq    0     VBQ   dc 0 ac 0

xdut   XP XN GATEP GATEN IFP IFN VBQT CMOUT LOADG VBP VBN VCM PD VCC 0 tia_core

.control
set noaskquit
let status = 1
let worst = 1000
let feed_worst = 0
let feed_ma = -1
let vcm_v = -1
let x_offset_mv = -1e3
let vbq_v = -1
let if_offset_mv = -1e3
let quad_ma = -1
let gain_worst = 1e6

* ---------------------------------------------------------------------------
* Loads and points
* ---------------------------------------------------------------------------
foreach load 1 2
  set lname = balun
  alter clop = 0
  alter clon = 0
  if $load = 2
    set lname = coupled
    alter clop = 1p
    alter clon = 1p
  end

  foreach point 1 2
    set pname = lo_off
    alter vhp dc = 0
    alter vhn dc = 0
    if $point = 2
      set pname = pair_on
      alter vhp dc = 0.25
      alter vhn dc = 0.25
    end
    op

    * feed currents against 1.0 mA each
    let feed_p = -1e3 * @n.xdut.xrfp.nr1[ibody]
    let feed_n = -1e3 * @n.xdut.xrfn.nr1[ibody]
    echo feed_p_{$lname}_{$pname}_ma = $&feed_p
    echo feed_n_{$lname}_{$pname}_ma = $&feed_n
    let feed_error = 100 * abs(feed_p - 1)
    if feed_error > feed_worst
      let feed_worst = feed_error
    end
    let feed_error = 100 * abs(feed_n - 1)
    if feed_error > feed_worst
      let feed_worst = feed_error
    end
    if $load = 1
      if $point = 1
        let feed_ma = (feed_p + feed_n) / 2
        let vcm_v = v(vcm)
        let x_offset_mv = 1e3 * ((v(xp) + v(xn)) / 2 - v(vcm))
        let vbq_v = v(vbq)
        let if_offset_mv = 1e3 * ((v(ifp) + v(ifn)) / 2 - v(vcm))
      end
      if $point = 2
        let quad_ma = 1e3 * (i(l.xx.l2a) - i(l.xx.l2b))
      end
    end

    foreach loop 1 2 3
      set loopname = diff
      if $loop = 2
        set loopname = ocm
      end
      if $loop = 3
        set loopname = icm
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

        * Open-loop gain at 100 MHz: the IF over the gate drive of this
        * injection. The amplifier keeps its own load and the feedback
        * network, and the break at the gates opens only the differential loop.
        let gain = mag((v(ifp) - v(ifn)) / (v(gatep) - v(gaten)))
        let fa = real(frequency)
        let k = 1
        while fa[k] < 100e6
          let k = k + 1
        end
        let x = log(100e6 / fa[k-1]) / log(fa[k] / fa[k-1])
        let gain100 = gain[k-1] + x * (gain[k] - gain[k-1])
        echo open_loop_gain_{$lname}_{$pname} = $&gain100
        if gain100 < gain_worst
          let gain_worst = gain100
        end
      end
      if $loop = 2
        let tv = -v(cmout) / v(loadg)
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
        let dc_db = tdb[0]
        let dc_deg = tph[0]
        echo error: tia_loop {$loopname} {$lname} {$pname}, no 0 dB crossing with negative feedback, $&dc_db dB at $&dc_deg deg at 10 kHz
        let status = 0
      else
        let ugf_mhz = ugf / 1e6
        echo pm_{$loopname}_{$lname}_{$pname}_deg = $&pm
        echo ugf_{$loopname}_{$lname}_{$pname}_mhz = $&ugf_mhz
        if pm < worst
          let worst = pm
        end
      end
      setplot const
    end
  end
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------
echo "feed_ma = $&feed_ma"
echo "feed_error_pct = $&feed_worst"
echo "vcm_v = $&vcm_v"
echo "x_offset_mv = $&x_offset_mv"
echo "vbq_v = $&vbq_v"
echo "if_offset_mv = $&if_offset_mv"
echo "quad_ma = $&quad_ma"
if gain_worst < 1e6
  echo "open_loop_gain = $&gain_worst"
else
  echo error: tia_loop, the open-loop gain was not measured
  let status = 0
end

if status = 1
  echo "phase_margin_deg = $&worst"
else
  echo error: tia_loop, a loop was not measured, no phase margin is given
  quit 1
end

* transimpedance on the balun with Q3 and Q6 still held on
* iif drives 1 A into XP and 1 A out of XN, a differential current of 2 A
alter clop = 0
alter clon = 0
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
