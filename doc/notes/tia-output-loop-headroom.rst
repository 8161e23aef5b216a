Output common-mode loop out of headroom
=======================================

Driving the PMOS load gates through a diode needed the loop output near
0.42 V, below what the NMOS error pair can reach.

The loads are now fixed mirrors of VBP, and the loop drives two small NMOS
sinks at IFP and IFN (about 0.15 mA each), whose drains sit at 0.9 V.
