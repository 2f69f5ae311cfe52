# inputs from the VCCD logic on the left, selects to the level shifters on the right
set_io_pin_constraint -pin_names {TRIM[*] RST_N CTRIM[*]} -region left:*
set_io_pin_constraint -pin_names {SEL_HI[*] SEL_LO[*] SEL_C[*]} -region right:*
