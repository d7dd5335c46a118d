// Reference row: four chb_lsup_dcvs_1 shifters at the VDDL input edge, each
// feeding a kit latch, so that the reference cell routes among kit cells.
module refrow (a, gate, q);
  input [3:0] a;
  input gate;
  output [3:0] q;

  wire [3:0] x;

  chb_lsup_dcvs_1 shift0 (.A(a[0]), .X(x[0]));
  chb_lsup_dcvs_1 shift1 (.A(a[1]), .X(x[1]));
  chb_lsup_dcvs_1 shift2 (.A(a[2]), .X(x[2]));
  chb_lsup_dcvs_1 shift3 (.A(a[3]), .X(x[3]));

  sg13g2_dlhq_1 latch0 (.D(x[0]), .GATE(gate), .Q(q[0]));
  sg13g2_dlhq_1 latch1 (.D(x[1]), .GATE(gate), .Q(q[1]));
  sg13g2_dlhq_1 latch2 (.D(x[2]), .GATE(gate), .Q(q[2]));
  sg13g2_dlhq_1 latch3 (.D(x[3]), .GATE(gate), .Q(q[3]));
endmodule
