[filter
f0_hz = 450e3
