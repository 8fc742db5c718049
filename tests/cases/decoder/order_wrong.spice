* Port order with a pin the inverter case lacks
.subckt mode_decoder y0 a b vdd vss
.ends mode_decoder
