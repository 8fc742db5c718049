# Error budget inputs

[filter]
f0_hz = 450e3
c1_f = -5e-12
c2_f = 10e-12
cp3_f = 0.25e-12
cp3_tolerance = 0.3
mim_ff_per_um2 = 1.5

[cell]
gm_over_go = 100.0
ota_excess_phase_rad = 0.004
vga_pole_hz = 30e6
lead_phase_rad = 0.0
keeper_gm_ratio = 0.04

[mismatch]
avt_nmos_mv_um = 3.9
avt_pmos_mv_um = 2.2
sigma_gm_pct = 1.0
sigma_vga_cell_pct = 1.0
vga_input_cells = 2
vga_load_cells = 2
sigma_block_offset_mv = 2.5

[targets]
notch_position_pct = 4.0
notch_depth_db = 30.0
notch_depth_margin_db = 4.0
allpass_db = 1.0
direct_offset_mv = 15.0
