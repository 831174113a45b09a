// Self-checking testbench of amaf_enc against the table taken from its transistor cell.
`timescale 1ns / 1ps
module amaf_enc_tb;

  // The comparators drive t1 to t7 with CMOS buffers, and they hold a word once their bias is
  // up. Time zero here is that moment, because supply and bias start-up are covered by the
  // transistor benches, so the inputs carry a known word from the first time step and any
  // unknown output is the encoder's own.
  logic [7:1] t = '0;
  logic c0, c1, c2;

  logic [2:0] expected [0:127];  // c2 c1 c0 by word, t1 the least significant bit
  string table_path;
  int failures = 0;
  int unknown_outputs = 0;

  amaf_enc dut (
      .t1(t[1]), .t2(t[2]), .t3(t[3]), .t4(t[4]), .t5(t[5]), .t6(t[6]), .t7(t[7]),
      .c0(c0), .c1(c1), .c2(c2)
  );

  // RESET TEST
  // Outputs are checked on every change, delta cycles included, and once a nanosecond from
  // time zero, so that an output that never leaves x is counted too.
  always @(c0, c1, c2)
    if ($isunknown({c2, c1, c0})) unknown_outputs++;

  initial begin
    #0;
    forever begin
      if ($isunknown({c2, c1, c0})) unknown_outputs++;
      #1;
    end
  end

  // TABLE
  task automatic load_table;
    int handle;
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "no +table=PATH");
    handle = $fopen(table_path, "r");
    if (handle == 0) $fatal(1, "cannot open %s", table_path);
    $fclose(handle);
    $readmemb(table_path, expected);
    for (int word = 0; word < 128; word++)
      if ($isunknown(expected[word])) $fatal(1, "%s: no valid entry for word %0d", table_path, word);
  endtask

  // WORDS
  task automatic check_word(input int word);
    t = word[6:0];
    #10;
    if ({c2, c1, c0} !== expected[word]) begin
      failures++;
      $display("miss: t7..t1 %b gave c2c1c0 %b, expected %b", t, {c2, c1, c0}, expected[word]);
    end
  endtask

  // Every word up and then down, so that an output that kept state from the previous word
  // would show.
  initial begin
    load_table();
    for (int word = 0; word < 128; word++) check_word(word);
    for (int word = 127; word >= 0; word--) check_word(word);
    #10;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
