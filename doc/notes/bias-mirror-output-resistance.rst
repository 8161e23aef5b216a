gm current high at fast_cold
============================

The first bias cell used 1 um mirror devices. At fast_cold the gm-stage
current came out 17.5% above 2.5 mA (bench ``bias``), because the sink that
feeds the replica had its drain 0.34 V above the master's and 1 um devices
move about 3% per 100 mV of drain voltage.

The NMOS mirror now uses 4u/4u fingers and the PMOS legs 80u/2u units, and
the replica master is 5% wider than a unit to centre the spread. The gm
current at code 4 is now within -6.5% to +7.4% of 2.5 mA over the four
corners (bench ``bias``, schematic).

The NMOS mirror fingers are now 4u/2u, for the wake-up from power-down (note
"Bias cell slow to wake from power-down").
