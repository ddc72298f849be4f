`timescale 1ns / 1ps
`default_nettype none

module lna_ctrl_tb;

  import lna_ctrl_ref::expected;

  localparam int SETTLE = 10;
  localparam int VECTORS = 64;

  logic en_a, en_b, en_c, test_en, det_sel1, det_sel0;
  wire off_a, off_b, off_c, det_on, det_on_b, sel_a, sel_b, sel_c;

  int failures = 0;
  int reset_unknowns = 0;

  lna_ctrl dut (
    .en_a(en_a),
    .en_b(en_b),
    .en_c(en_c),
    .test_en(test_en),
    .det_sel0(det_sel0),
    .det_sel1(det_sel1),
    .off_a(off_a),
    .off_b(off_b),
    .off_c(off_c),
    .det_on(det_on),
    .det_on_b(det_on_b),
    .sel_a(sel_a),
    .sel_b(sel_b),
    .sel_c(sel_c)
  );

  wire [7:0] outputs = {off_a, off_b, off_c, det_on, det_on_b, sel_a, sel_b, sel_c};

  function automatic string output_name(input int index);
    case (index)
      7: return "off_a";
      6: return "off_b";
      5: return "off_c";
      4: return "det_on";
      3: return "det_on_b";
      2: return "sel_a";
      1: return "sel_b";
      default: return "sel_c";
    endcase
  endfunction

  task automatic apply(input logic [5:0] modes);
    {en_a, en_b, en_c, test_en, det_sel1, det_sel0} = modes;
  endtask

  // unknown outputs go to the reset count when after_reset is set, else to failures
  task automatic check(input logic [5:0] modes, input bit after_reset);
    logic [7:0] want;
    want = expected(modes);
    if ($isunknown(want))
      $fatal(1, "reference has no row for %b", modes);
    for (int index = 7; index >= 0; index--) begin
      if ($isunknown(outputs[index])) begin
        $display("unknown: %s = %b for en_a en_b en_c test_en det_sel1 det_sel0 = %b%s",
                 output_name(index), outputs[index], modes,
                 after_reset ? " after unknown inputs" : "");
        if (after_reset)
          reset_unknowns++;
        else
          failures++;
      end else if (outputs[index] !== want[index]) begin
        $display("mismatch: %s = %b, expected %b, for en_a en_b en_c test_en det_sel1 det_sel0 = %b",
                 output_name(index), outputs[index], want[index], modes);
        failures++;
      end
    end
  endtask

  initial begin
    // reset: each vector entered from unknown inputs
    for (int code = 0; code < VECTORS; code++) begin
      apply(6'bxxxxxx);
      #SETTLE;
      apply(code[5:0]);
      #SETTLE;
      check(code[5:0], 1'b1);
    end

    // every combination, rising then falling
    for (int code = 0; code < VECTORS; code++) begin
      apply(code[5:0]);
      #SETTLE;
      check(code[5:0], 1'b0);
    end
    for (int code = VECTORS - 1; code >= 0; code--) begin
      apply(code[5:0]);
      #SETTLE;
      check(code[5:0], 1'b0);
    end

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $display("end of logic test");
    $finish;
  end

endmodule

`default_nettype wire
