// Mode decoder

module mode_decoder (
    input  logic       en,
    input  logic [2:0] mode,
    input  logic [3:0] code,
    output logic       bias_en,
    output logic [2:0] ota_en,
    output logic       ota2_keep,
    output logic       dt_keep,
    output logic       vga_load,
    output logic [2:0] vga_seg,
    output logic [6:0] word
);

    localparam logic [2:0] MODE_DT   = 3'b000;
    localparam logic [2:0] MODE_HP1  = 3'b001;
    localparam logic [2:0] MODE_HP2  = 3'b010;
    localparam logic [2:0] MODE_BS   = 3'b011;
    localparam logic [2:0] MODE_HPZ  = 3'b100;
    localparam logic [2:0] MODE_HPZP = 3'b101;
    localparam logic [2:0] MODE_AP   = 3'b110;

    // VGA input segments of 1, 1 and 2 cells
    localparam logic [2:0] GAIN_OFF  = 3'b000;
    localparam logic [2:0] GAIN_HALF = 3'b001;
    localparam logic [2:0] GAIN_ONE  = 3'b011;
    localparam logic [2:0] GAIN_TWO  = 3'b111;

    `include "code_table.svh"

    logic [2:0] ota_en_mode;
    logic       ota2_keep_mode;
    logic       dt_keep_mode;
    logic       vga_load_mode;
    logic [2:0] vga_seg_mode;

    // Decode the function
    // The VGA load stays on in every mode, so that n4 and the OTA2 input sit at vcm.
    always_comb begin
        ota_en_mode    = 3'b000;
        ota2_keep_mode = 1'b0;
        dt_keep_mode   = 1'b0;
        vga_load_mode  = 1'b1;
        vga_seg_mode   = GAIN_OFF;
        case (mode)
            MODE_HP1: begin
                ota_en_mode    = 3'b011;
                ota2_keep_mode = 1'b1;
            end
            MODE_HP2: begin
                ota_en_mode = 3'b011;
            end
            MODE_BS: begin
                ota_en_mode  = 3'b011;
                vga_seg_mode = GAIN_ONE;
            end
            MODE_HPZ: begin
                ota_en_mode  = 3'b011;
                vga_seg_mode = GAIN_HALF;
            end
            MODE_HPZP: begin
                ota_en_mode  = 3'b011;
                vga_seg_mode = GAIN_TWO;
            end
            MODE_AP: begin
                ota_en_mode  = 3'b111;
                vga_seg_mode = GAIN_ONE;
            end
            // direct transfer, and the reserved code 111
            default: begin
                dt_keep_mode = 1'b1;
            end
        endcase
    end

    // Gate every output with en
    assign bias_en   = en;
    assign ota_en    = en ? ota_en_mode : 3'b000;
    assign ota2_keep = en & ota2_keep_mode;
    assign dt_keep   = en & dt_keep_mode;
    assign vga_load  = en & vga_load_mode;
    assign vga_seg   = en ? vga_seg_mode : 3'b000;
    assign word      = en ? code_word(code) : 7'd0;

endmodule
