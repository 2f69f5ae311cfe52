* culvref nominal output, set once from the core's inflection voltages (doc/nominal_voltage.rst)
.param vnom = 1.255
