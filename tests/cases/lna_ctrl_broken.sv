`default_nettype none

// off_a loses its inversion and sel_b is left floating
module lna_ctrl (
  input  logic en_a,
  input  logic en_b,
  input  logic test_en,
  input  logic det_sel,
  output logic off_a,
  output logic off_b,
  output logic det_on,
  output logic det_on_b,
  output logic sel_a,
  output logic sel_b
);

  assign off_a = en_a;
  assign off_b = ~en_b;
  assign det_on = test_en;
  assign det_on_b = ~test_en;
  assign sel_a = test_en & ~det_sel;
  assign sel_b = 1'bz;

endmodule

`default_nettype wire
