Bias rows behind the switched mirror
====================================

After the bias cell's reference copies were given drain switches,
``signoff extract signoff/core.toml`` failed LVS with 13 sg13_lv_nmos in the
layout against 19 in the schematic, 22 sg13_lv_pmos against 24, and 40 nets
against 47. Port IREF lacked one NMOS gate and had one NMOS drain too many.

The bias device table in ``layout/core.py`` still held the earlier cell. Its
mirror copies drained straight onto their outputs at l = 4 um, xsref was
still drawn, and the start-up pull-down (xmn5, xkc, xk, xks) was missing. The
master xmpr and its switch xsw had grown four times, xmn2 to 20 fingers, and
xccm had shrunk to 12 um.

The mirror and sink rows were redrawn at l = 2 um, each copy with its
switch beside it, so that the sink nets stay inside one row. The master was
split into two halves of 16 fingers in a row of its own, since at 76 um it
no longer fits beside a half of xmpb. xkc went next to xmpb_b and xk to the
end of the switch row. kick_sense and kick_drain each span two rows and were
given trunks. The trunks were moved 2 um to the left to make room for them,
so the LO lines and the X tracks keep their length.

The next ``signoff run signoff/core.toml`` passed DRC and LVS. It gave an
area of 37936 um2, against 33913 um2 for the earlier table, and a gm-stage
current of 2.51 mA at tt, between 2.34 mA (slow_cold) and 2.68 mA
(fast_cold), on the extracted core.
