Input common-mode loop stuck high
=================================

The first input common-mode amplifier had a 4 um diode PMOS load that
needed 0.75 V of VSG. That left the NMOS sense pair with 0.1 V of VDS, so it
sat in triode and the loop settled with XP near 1.02 V (bench ``tia_zt``, tt).

A wider mirror and sense devices that sit lower now keep the pair
saturated. XP and XN settle 7 mV above VCM at tt.
