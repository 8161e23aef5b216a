VCM drop too large at slow_hot
==============================

With a 6 kohm rppd the VCM drop was 0.335 V at tt and 0.36 V at slow_hot
(bench ``bias``), which takes headroom from the TIA's inputs.

The resistor was shortened to l = 21.8 um, which gives 0.30 V at tt and 0.277
to 0.328 V over the four corners.
