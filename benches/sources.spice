* ===========================================================================
* sources.spice: bench baluns and port drives
* ===========================================================================

* ---------------------------------------------------------------------------
* Lumped balun, 1:1
* ---------------------------------------------------------------------------
* 1 nH windings are 480 ohm at 77 GHz against the 100 ohm source, and
* k = 0.999 leaves 2 pH of leakage.
.subckt balun IN OUTP OUTN
lprimary    IN    0     1n
lsecondary  OUTP  OUTN  1n
kbalun      lprimary lsecondary 0.999
.ends balun

* ---------------------------------------------------------------------------
* Reference current and control pins
* ---------------------------------------------------------------------------
* IREF comes from its own rail, so VCC's current is the mixer's alone.
* PD and the trim code are held through 1 kohm; benches that toggle a pin
* drive it with 50 ps edges instead.
.subckt controls IREF PD TRIM0 TRIM1 TRIM2 params: code=4 pd=0
vrail    rail   0      {vdd}

iref     rail   IREF   100u
vpd      pds    0      {pd*vdd}
rpd      pds    PD     1k
vtrim0   t0s    0      {vdd*(code-2*floor(code/2))}
rtrim0   t0s    TRIM0  1k
vtrim1   t1s    0      {vdd*(floor(code/2)-2*floor(code/4))}
rtrim1   t1s    TRIM1  1k
vtrim2   t2s    0      {vdd*floor(code/4)}
rtrim2   t2s    TRIM2  1k
.ends controls

* ---------------------------------------------------------------------------
* Controls with a meter on the IREF pin
* ---------------------------------------------------------------------------
* i(v.xctl.viref) is the current into the IREF pin, positive inward. Only
* the conversion deck takes the meter, because the model's eta deck lost
* its operating point at tt with it in every bench's controls.
.subckt metered_controls IREF PD TRIM0 TRIM1 TRIM2 params: code=4 pd=0
xsource  iref_out PD   TRIM0  TRIM1  TRIM2  controls  code={code} pd={pd}
viref    iref_out IREF 0
.ends metered_controls
