`timescale 1ns / 1ps
`default_nettype none

package lna_ctrl_ref;

  // mode inputs {en_a, en_b, en_c, test_en, det_sel1, det_sel0}
  // outputs {off_a, off_b, off_c, det_on, det_on_b, sel_a, sel_b, sel_c}
  function automatic logic [7:0] expected(input logic [5:0] modes);
    case (modes)
      6'b000000: return 8'b11101000;
      6'b000001: return 8'b11101000;
      6'b000010: return 8'b11101000;
      6'b000011: return 8'b11101000;
      6'b000100: return 8'b11110100;
      6'b000101: return 8'b11110010;
      6'b000110: return 8'b11110001;
      6'b000111: return 8'b11110000;
      6'b001000: return 8'b11001000;
      6'b001001: return 8'b11001000;
      6'b001010: return 8'b11001000;
      6'b001011: return 8'b11001000;
      6'b001100: return 8'b11010100;
      6'b001101: return 8'b11010010;
      6'b001110: return 8'b11010001;
      6'b001111: return 8'b11010000;
      6'b010000: return 8'b10101000;
      6'b010001: return 8'b10101000;
      6'b010010: return 8'b10101000;
      6'b010011: return 8'b10101000;
      6'b010100: return 8'b10110100;
      6'b010101: return 8'b10110010;
      6'b010110: return 8'b10110001;
      6'b010111: return 8'b10110000;
      6'b011000: return 8'b10001000;
      6'b011001: return 8'b10001000;
      6'b011010: return 8'b10001000;
      6'b011011: return 8'b10001000;
      6'b011100: return 8'b10010100;
      6'b011101: return 8'b10010010;
      6'b011110: return 8'b10010001;
      6'b011111: return 8'b10010000;
      6'b100000: return 8'b01101000;
      6'b100001: return 8'b01101000;
      6'b100010: return 8'b01101000;
      6'b100011: return 8'b01101000;
      6'b100100: return 8'b01110100;
      6'b100101: return 8'b01110010;
      6'b100110: return 8'b01110001;
      6'b100111: return 8'b01110000;
      6'b101000: return 8'b01001000;
      6'b101001: return 8'b01001000;
      6'b101010: return 8'b01001000;
      6'b101011: return 8'b01001000;
      6'b101100: return 8'b01010100;
      6'b101101: return 8'b01010010;
      6'b101110: return 8'b01010001;
      6'b101111: return 8'b01010000;
      6'b110000: return 8'b00101000;
      6'b110001: return 8'b00101000;
      6'b110010: return 8'b00101000;
      6'b110011: return 8'b00101000;
      6'b110100: return 8'b00110100;
      6'b110101: return 8'b00110010;
      6'b110110: return 8'b00110001;
      6'b110111: return 8'b00110000;
      6'b111000: return 8'b00001000;
      6'b111001: return 8'b00001000;
      6'b111010: return 8'b00001000;
      6'b111011: return 8'b00001000;
      6'b111100: return 8'b00010100;
      6'b111101: return 8'b00010010;
      6'b111110: return 8'b00010001;
      6'b111111: return 8'b00010000;
      default: return 8'bxxxxxxxx;
    endcase
  endfunction

endpackage

`default_nettype wire
