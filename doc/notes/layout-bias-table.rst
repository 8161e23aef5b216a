Bias rows behind the bias schematic
===================================

The first LVS of the drawn core (``signoff run build/layout/core_trial.toml
--only drc,lvs``) failed with 20 sg13_lv_pmos in the layout against 22 in the
schematic, and with the nets vbp_cascode and vbp_drain unmatched. DRC passed
in the same run.

The bias device table in ``layout/core.py`` had been written from an earlier
bias cell. The schematic had since gained the VBP cascode (xmpc and xmpe),
and xmn4 and xmpd had moved to the new nets.

Two rows of the table were added and two entries renamed, and vbp_cascode
was given a trunk because it now spans two channels. The next run of
``signoff run signoff/core.toml --only drc,lvs`` gave a match of 77 devices
and 22 ports.
