* Block stand-ins for the netlist check
.subckt gm_core a b
.ends gm_core
.subckt filter_caps a b
.ends filter_caps
.subckt c2_lead a b
.ends c2_lead
