Current sources and cascodes in triode
======================================

The headroom bench (see the note "Headroom bench") gave a worst VDS less
VDSAT of -78 mV at tt, -154 mV at slow_hot, -163 mV at slow_cold and
-50 mV at fast_cold, against the 50 mV of the row headroom_margin (extracted
core, LO and RF running). The devices below 50 mV at each corner are listed
in the following table, worst first, in mV.

========== ===========================================================================
Corner     Devices below 50 mV
========== ===========================================================================
tt         tia.xml2 -77.5, tia.xml1 -68.3, bias.xmpd -66.8, tia.xmfn -66.1,
           tia.xmfp -65.1, bias.xmc4 -56.3, bias.xmc0 -26.2, bias.xmc1 33.9
slow_hot   bias.xmc4 -153.6, tia.xml2 -140.7, tia.xml1 -122.0, tia.xmfp -121.9,
           tia.xmfn -115.9, bias.xmpd -109.8, bias.xmc1 -98.5, bias.xmc3 -69.2,
           bias.xmc0 -48.8, tia.xmct -48.0, bias.xmn4 -25.8, bias.xmn1 14.0,
           tia.xmt 14.1, bias.xmn3 22.6, tia.xmtb 25.9, bias.xmn0 26.7,
           tia.xmta 27.4, tia.xmpa 35.8, tia.xmce 46.8, bias.xmn2 49.4
slow_cold  bias.xmc4 -162.8, bias.xmc1 -66.5, bias.xmc3 -50.1, tia.xml2 -38.2,
           tia.xmfp -22.7, tia.xml1 -21.4, tia.xmfn -19.1, bias.xmpd -14.1,
           bias.xmc0 9.2, bias.xmpb 34.1, bias.xmpt2 34.1
fast_cold  bias.xmpd -50.3, tia.xmfn -46.6, tia.xml1 -46.6, tia.xmcb -36.8,
           tia.xmfp -32.8, tia.xml2 -30.5, bias.xmc0 -12.2, tia.xmic 34.2
========== ===========================================================================

The TIA's feeds (xmfp, xmfn) and loads (xml1, xml2) and the VBP reference
(bias.xmpd) run at a VSD of about 0.28 V, the drop from VCC to VCM, while
their VDSAT is 0.35 V at tt and 0.41 V at slow_hot. In the bias cell the
cascode xmc4 sinks into vbp_cascode, one VSG of xmpe below VCM, which at
the slow corners leaves it 29 mV (slow_hot) and 12 mV (slow_cold) of VDS.
The copies' cascodes xmc1 and xmc3 keep 56 to 97 mV against a VDSAT of
0.12 to 0.17 V there, and at slow_hot the mirror sinks under them lose
their margin too.

The row stands in signoff/pending until the feeds, the loads, the VBP
reference and the bias cascodes are resized for VDSAT + 50 mV at every
corner, within the quad's base-collector limit at slow_cold.
