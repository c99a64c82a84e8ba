* made-up resistor sheet values
.param rdn=120.0
