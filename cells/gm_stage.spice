* ===========================================================================
* gm_stage.spice: npn RF transconductor pair
* ===========================================================================

.subckt gm_stage RFP RFN C1P C1N VBG VEE

* ---------------------------------------------------------------------------
* Transconductors
* ---------------------------------------------------------------------------
* Four Nx = 1 devices a side keep 2.5 mA near 0.6 mA per unit, where fT
* is about 230 GHz. The drawn core uses the kit's fixed Nx = 1 cell, so the
* schematic splits each side the same way and draws four area factors.
xq1a   C1P RFP e1  VEE  npn13G2  Nx=1
xq1b   C1P RFP e1  VEE  npn13G2  Nx=1
xq1c   C1P RFP e1  VEE  npn13G2  Nx=1
xq1d   C1P RFP e1  VEE  npn13G2  Nx=1
xq2a   C1N RFN e2  VEE  npn13G2  Nx=1
xq2b   C1N RFN e2  VEE  npn13G2  Nx=1
xq2c   C1N RFN e2  VEE  npn13G2  Nx=1
xq2d   C1N RFN e2  VEE  npn13G2  Nx=1

* emitter degeneration, about 5 ohm
xre1   e1  VEE VEE      rsil     w=4u     l=1.6u
xre2   e2  VEE VEE      rsil     w=4u     l=1.6u

* ---------------------------------------------------------------------------
* Neutralization
* ---------------------------------------------------------------------------
* Cross-coupled caps equal to Cbc at 2.5 mA (7.0 fF at 77 GHz) cancel the
* reverse path that carries LO leakage from the quad back to the RF pins.
xcn1   C1P RFN          cap_cmim w=2.1u   l=2.1u
xcn2   C1N RFP          cap_cmim w=2.1u   l=2.1u

* ---------------------------------------------------------------------------
* Base bias
* ---------------------------------------------------------------------------
* 2 kohm is a light shunt on the 50 ohm source half at 77 GHz
xrb1   VBG RFP VEE      rppd     w=0.5u   l=3.6u
xrb2   VBG RFN VEE      rppd     w=0.5u   l=3.6u

* ---------------------------------------------------------------------------
* Dummies
* ---------------------------------------------------------------------------
* One at each end of both drawn rows, every terminal on VEE so that LVS
* drops them; they keep the end devices' surroundings like the inner ones.
xqd1   VEE VEE VEE  VEE  npn13G2  Nx=1
xqd2   VEE VEE VEE  VEE  npn13G2  Nx=1
xqd3   VEE VEE VEE  VEE  npn13G2  Nx=1
xqd4   VEE VEE VEE  VEE  npn13G2  Nx=1

.ends gm_stage
