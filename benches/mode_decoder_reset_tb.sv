// Mode decoder reset test

`timescale 1ns/1ps

module mode_decoder_reset_tb;

    logic       en;
    logic [2:0] mode;
    logic [3:0] code;
    logic       bias_en;
    logic [2:0] ota_en;
    logic       ota2_keep;
    logic       dt_keep;
    logic       vga_load;
    logic [2:0] vga_seg;
    logic [6:0] word;

    mode_decoder dut (
        .en(en), .mode(mode), .code(code),
        .bias_en(bias_en), .ota_en(ota_en), .ota2_keep(ota2_keep), .dt_keep(dt_keep),
        .vga_load(vga_load), .vga_seg(vga_seg), .word(word)
    );

    integer unknown_outputs = 0;
    integer checks = 0;

    // Count one output if any of its bits is X or Z
    task automatic known(input string step, input string name, input logic [6:0] value);
        checks++;
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("unknown output in step %s (en %b mode %b code %b): %s is %b", step, en, mode, code, name, value);
        end
    endtask

    // Check the outputs that follow en and mode
    task automatic mode_outputs_known(input string step);
        known(step, "bias_en", {6'b0, bias_en});
        known(step, "ota_en", {4'b0, ota_en});
        known(step, "ota2_keep", {6'b0, ota2_keep});
        known(step, "dt_keep", {6'b0, dt_keep});
        known(step, "vga_load", {6'b0, vga_load});
        known(step, "vga_seg", {4'b0, vga_seg});
    endtask

    initial begin
        // Start with every input unknown
        // Nothing is required of the outputs here, because no input is known yet.
        en = 1'bx;
        mode = 3'bxxx;
        code = 4'bxxxx;
        #10;
        $display("step 1: every input unknown, no output checked");

        // Pull en low with mode and code still unknown
        // With en low every output is 0 whatever mode and code are, so every output must be known.
        en = 1'b0;
        #10;
        mode_outputs_known("2");
        known("2", "word", word);
        $display("step 2: en low, mode and code unknown, %0d outputs checked", checks);

        // Raise en and step through the modes with code still unknown
        // The bank word follows code and may stay unknown, but no other output depends on code.
        for (int m = 0; m < 8; m++) begin
            en = 1'b1;
            mode = m[2:0];
            #10;
            mode_outputs_known("3");
        end
        $display("step 3: en high, every mode, code unknown, %0d outputs checked", checks);

        // Drive code and step through the modes again
        code = 4'd8;
        for (int m = 0; m < 8; m++) begin
            mode = m[2:0];
            #10;
            mode_outputs_known("4");
            known("4", "word", word);
        end
        $display("step 4: en high, every mode, code 8, %0d outputs checked", checks);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
