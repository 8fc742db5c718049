* Block stand-ins for the netlist check
.subckt buffer a b
.ends buffer
.subckt mode_decoder a b
.ends mode_decoder
