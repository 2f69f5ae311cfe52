* culvref nominal output, placed on the model's one-trim boxes (doc/nominal_voltage.rst)
.param vnom = 1.255
