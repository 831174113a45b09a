// Thermometer-to-binary encoder of the tuning comparators, bubbles resolved as in the transistor cell.
module amaf_enc (
    input  logic t1, t2, t3, t4, t5, t6, t7,  // comparators, lowest threshold first
    output logic c0, c1, c2
);

  // SEGMENT TERMS
  logic top1, top3, top5;  // thermometer ends at t1, t3, t5
  logic top2;              // thermometer ends at t2 or t3

  assign top1 = t1 & ~t2;
  assign top3 = t3 & ~t4;
  assign top5 = t5 & ~t6;
  assign top2 = t2 & ~t4;

  // OUTPUTS
  assign c0 = top1 | top3 | top5 | t7;
  assign c1 = top2 | t6;
  assign c2 = t4;

endmodule
