* Single-bin tone probe
* The probe multiplies v(in) - v(ref), because a large DC level times the carrier leaks
* into the average over the uneven time steps of a transient.
.subckt tone_probe in ref in_phase quadrature freq=1
bin_phase in_phase 0 v = (v(in) - v(ref))*cos(6.283185307179586*{freq}*time)
bquadrature quadrature 0 v = (v(in) - v(ref))*sin(6.283185307179586*{freq}*time)
.ends tone_probe
