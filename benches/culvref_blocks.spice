* every block of culvref and the top level, for the benches
.include ../spice/culvref_trim.spice
.include ../spice/culvref_shift.spice
.include ../spice/culvref_core.spice
.include ../spice/culvref_ctrim.spice
.include ../spice/culvref_amp.spice
.include ../spice/culvref_bias.spice
.include ../spice/culvref_startup.spice
.include ../spice/culvref.spice
.include nominal.spice
