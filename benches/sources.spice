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

* Reference mirror, as a chip's would be: it cannot lift the pin above its
* rail, so its current collapses when the cell opens the path. The output's
* gate follows the diode through an ideal buffer, because the 1600 um2 of
* gate would otherwise take the pin's swing at PD release and drift for
* tens of ns. The buffer drives the gate through 100 ohm, since a source
* straight on the gate made the power-down operating point fail with KLU.
* 400u/4u keeps the output within 1% of 100 uA down to a VSD of 0.3 V and
* within 3% at 0.2 V.
iref     diode  0      100u
* 10 Mohm across the diode gives the operating point a path while the
* diode is still off; it takes 0.05 uA of the 100 uA. Without it the
* operating point of cmstep and conversion failed with KLU at tt.
rdshunt  diode  rail   10meg
xmrd     diode  diode  rail   rail   sg13_lv_pmos  w=400u l=4u  ng=40 as=136p ad=136p ps=827.2u pd=827.2u
ebuffer  buffer 0      diode  0      1
rbuffer  buffer gate   100
xmro     out    gate   rail   rail   sg13_lv_pmos  w=400u l=4u  ng=40 as=136p ad=136p ps=827.2u pd=827.2u

* i(v.xctl.viref) is the current into the IREF pin, positive inward
viref    out    IREF   0

vpd      pds    0      {pd*vdd}
rpd      pds    PD     1k
vtrim0   t0s    0      {vdd*(code-2*floor(code/2))}
rtrim0   t0s    TRIM0  1k
vtrim1   t1s    0      {vdd*(floor(code/2)-2*floor(code/4))}
rtrim1   t1s    TRIM1  1k
vtrim2   t2s    0      {vdd*floor(code/4)}
rtrim2   t2s    TRIM2  1k
.ends controls

