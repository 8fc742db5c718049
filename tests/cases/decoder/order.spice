* Port order for the inverter case
.subckt mode_decoder y0 a y1 vdd vss
.ends mode_decoder
