`timescale 1ns / 1ps
`default_nettype none

package lna_ctrl_ref;

  // mode inputs {en_a, en_b, test_en, det_sel}
  // outputs {off_a, off_b, det_on, det_on_b, sel_a, sel_b}
  function automatic logic [5:0] expected(input logic [3:0] modes);
    case (modes)
      4'b0000: return 6'b110100;
      4'b0001: return 6'b110100;
      4'b0010: return 6'b111010;
      4'b0011: return 6'b111001;
      4'b0100: return 6'b100100;
      4'b0101: return 6'b100100;
      4'b0110: return 6'b101010;
      4'b0111: return 6'b101001;
      4'b1000: return 6'b010100;
      4'b1001: return 6'b010100;
      4'b1010: return 6'b011010;
      4'b1011: return 6'b011001;
      4'b1100: return 6'b000100;
      4'b1101: return 6'b000100;
      4'b1110: return 6'b001010;
      4'b1111: return 6'b001001;
      default: return 6'bxxxxxx;
    endcase
  endfunction

endpackage

`default_nettype wire
