module lna_ctrl (input logic en_a, output logic off_a);
  assign off_a = ~en_a
endmodule
