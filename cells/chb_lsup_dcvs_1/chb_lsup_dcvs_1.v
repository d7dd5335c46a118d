// Reference up-shifter from VDDL to VDD: X follows A.
// The specify block comes with the cell's Liberty, from which its delays are taken.
`timescale 1ns/1ps
`celldefine
module chb_lsup_dcvs_1 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
`endcelldefine
