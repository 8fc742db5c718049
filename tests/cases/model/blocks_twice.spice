* A second gm_core
.subckt gm_core a b
.ends gm_core
