# Decoder pin sides
# Inputs face the pins of the IP and outputs face gm_core, so that the top level joins them with
# straight wires.
set_io_pin_constraint -pin_names {en mode[0] mode[1] mode[2] code[0] code[1] code[2] code[3]} -region left:*
set_io_pin_constraint -pin_names {bias_en ota2_keep dt_keep vga_load ota_en[0] ota_en[1] ota_en[2] vga_seg[0] vga_seg[1] vga_seg[2] word[0] word[1] word[2] word[3] word[4] word[5] word[6]} -region right:*
