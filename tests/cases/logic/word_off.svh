// The committed code table with the word of code 5 one off, a test case of the logic bench.
function automatic logic [6:0] code_word(input logic [3:0] code);
    case (code)
        4'd0:     code_word = 7'd6  ;  //  207.8 kHz
        4'd1:     code_word = 7'd7  ;  //  234.5 kHz
        4'd2:     code_word = 7'd8  ;  //  260.7 kHz
        4'd3:     code_word = 7'd9  ;  //  283.9 kHz
        4'd4:     code_word = 7'd10 ;  //  305.9 kHz
        4'd5:     code_word = 7'd13 ;  //  346.0 kHz
        4'd6:     code_word = 7'd13 ;  //  364.2 kHz
        4'd7:     code_word = 7'd16 ;  //  415.8 kHz
        4'd8:     code_word = 7'd19 ;  //  457.6 kHz
        4'd9:     code_word = 7'd22 ;  //  493.9 kHz
        4'd10:    code_word = 7'd27 ;  //  545.5 kHz
        4'd11:    code_word = 7'd34 ;  //  603.8 kHz
        4'd12:    code_word = 7'd43 ;  //  660.8 kHz
        4'd13:    code_word = 7'd57 ;  //  726.9 kHz
        4'd14:    code_word = 7'd80 ;  //  800.4 kHz
        default:  code_word = 7'd117;  //  880.4 kHz
    endcase
endfunction
