// Mode decoder testbench

`timescale 1ns/1ps

module mode_decoder_tb;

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

    // Expected outputs
    logic       want_bias_en;
    logic [2:0] want_ota_en;
    logic       want_ota2_keep;
    logic       want_dt_keep;
    logic       want_vga_load;
    logic [2:0] want_vga_seg;
    logic [6:0] want_word;

    integer table_word [0:15];
    integer failures = 0;
    integer checks = 0;

    // Read the bank words from the committed code table
    // The table is read as text at run time rather than included, so that the reference never calls
    // the code_word function that the decoder itself uses. A slip in how the decoder calls or gates
    // it is then caught, and the table file stays the one statement of the words.
    task automatic read_table(input string path);
        integer file;
        integer code_read;
        integer word_read;
        integer default_word;
        integer defaults;
        integer items;
        integer uncovered;
        string line;
        string first;
        string rest;

        for (int c = 0; c < 16; c++) table_word[c] = -1;
        defaults = 0;
        items = 0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open the code table %s", path);

        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            first = "";
            void'($sscanf(line, " %s", first));
            rest = "";
            if (first.len() >= 3 && first.substr(0, 2) == "4'd") begin
                if ($sscanf(line, " 4'd%d: code_word = 7'd%d %s", code_read, word_read, rest) != 3 || rest[0] != ";")
                    $fatal(1, "unreadable table line: %s", line);
                // %d reads x and z digits, so an unknown value must be refused here.
                if ($isunknown({code_read, word_read}) || code_read < 0 || code_read > 15 || word_read < 0 || word_read > 127)
                    $fatal(1, "table entry unknown or out of range: %s", line);
                if (table_word[code_read] != -1) $fatal(1, "code %0d is listed twice", code_read);
                table_word[code_read] = word_read;
                items++;
            end else if (first == "default:") begin
                if ($sscanf(line, " default: code_word = 7'd%d %s", word_read, rest) != 2 || rest[0] != ";"
                    || $isunknown(word_read) || word_read < 0 || word_read > 127)
                    $fatal(1, "unreadable table line: %s", line);
                default_word = word_read;
                defaults++;
            end
        end
        $fclose(file);

        // The generator lists codes 0 to 14 and gives code 15 as the default.
        uncovered = 0;
        for (int c = 0; c < 16; c++) if (table_word[c] == -1) uncovered++;
        if (defaults != 1 || uncovered != 1)
            $fatal(1, "the code table lists %0d codes and %0d defaults, expected 15 and 1", items, defaults);
        for (int c = 0; c < 16; c++) if (table_word[c] == -1) table_word[c] = default_word;
        $display("read the 16 bank words from %s", path);
    endtask

    // Map the VGA gain to its input segments
    // Segments 0, 1 and 2 switch 1, 1 and 2 input cells over a load of two cells.
    function automatic logic [2:0] segments(input real gain);
        if (gain == 0.0) return 3'b000;
        if (gain == 0.5) return 3'b001;
        if (gain == 1.0) return 3'b011;
        if (gain == 2.0) return 3'b111;
        $fatal(1, "no segment setting for A = %f", gain);
    endfunction

    // Set one row of the mode table
    task automatic row(input bit ota1, input bit ota2, input bit ota3, input bit keep2, input bit keep_dt,
                       input bit load, input real gain);
        want_ota_en    = {ota3, ota2, ota1};
        want_ota2_keep = keep2;
        want_dt_keep   = keep_dt;
        want_vga_load  = load;
        want_vga_seg   = segments(gain);
    endtask

    // Expect the outputs of one input combination
    task automatic expect_outputs(input logic en_in, input logic [2:0] mode_in, input logic [3:0] code_in);
        //                 OTA1 OTA2 OTA3 keep2 keepDT load  A
        case (mode_in)
            3'b000: row(   0,   0,   0,   0,    1,     1,   0.0);  // DT
            3'b001: row(   1,   1,   0,   1,    0,     1,   0.0);  // HP1
            3'b010: row(   1,   1,   0,   0,    0,     1,   0.0);  // HP2
            3'b011: row(   1,   1,   0,   0,    0,     1,   1.0);  // BS
            3'b100: row(   1,   1,   0,   0,    0,     1,   0.5);  // HPZ
            3'b101: row(   1,   1,   0,   0,    0,     1,   2.0);  // HPZ+
            3'b110: row(   1,   1,   1,   0,    0,     1,   1.0);  // AP
            3'b111: row(   0,   0,   0,   0,    1,     1,   0.0);  // reserved, as DT
        endcase
        want_bias_en = 1'b1;
        want_word = table_word[code_in][6:0];

        // With en low every output is 0.
        if (!en_in) begin
            want_bias_en   = 1'b0;
            want_ota_en    = 3'b000;
            want_ota2_keep = 1'b0;
            want_dt_keep   = 1'b0;
            want_vga_load  = 1'b0;
            want_vga_seg   = 3'b000;
            want_word      = 7'd0;
        end
    endtask

    // Compare one output
    task automatic compare(input string name, input int width, input logic [6:0] got, input logic [6:0] want);
        string got_bits;
        string want_bits;
        checks++;
        if (got !== want) begin
            failures++;
            got_bits = $sformatf("%07b", got);
            want_bits = $sformatf("%07b", want);
            if (failures <= 20)
                $display("mismatch at en %b mode %b code %0d: %s is %s, expected %s", en, mode, code, name,
                         got_bits.substr(7 - width, 6), want_bits.substr(7 - width, 6));
        end
    endtask

    string table_path;

    initial begin
        if (!$value$plusargs("table=%s", table_path)) table_path = "rtl/code_table.svh";
        read_table(table_path);

        // Drive every combination of en, mode and code
        for (int e = 0; e < 2; e++) begin
            for (int m = 0; m < 8; m++) begin
                for (int c = 0; c < 16; c++) begin
                    en = e[0];
                    mode = m[2:0];
                    code = c[3:0];
                    #10;
                    expect_outputs(en, mode, code);
                    compare("bias_en", 1, {6'b0, bias_en}, {6'b0, want_bias_en});
                    compare("ota_en", 3, {4'b0, ota_en}, {4'b0, want_ota_en});
                    compare("ota2_keep", 1, {6'b0, ota2_keep}, {6'b0, want_ota2_keep});
                    compare("dt_keep", 1, {6'b0, dt_keep}, {6'b0, want_dt_keep});
                    compare("vga_load", 1, {6'b0, vga_load}, {6'b0, want_vga_load});
                    compare("vga_seg", 3, {4'b0, vga_seg}, {4'b0, want_vga_seg});
                    compare("word", 7, word, want_word);
                end
            end
            $display("checked en %0d: %0d outputs, %0d failures so far", e, checks, failures);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
