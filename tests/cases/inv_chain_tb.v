// Two pr_2n2n2p_inv_1 in a chain, gate 1 one quarter period behind gate 0
`timescale 1ns/1ps
module inv_chain_tb;
  localparam real QUARTER = 5.0;
  localparam WORDS = 8;

  reg A, A_N, PC0, PC1;
  wire middle, middle_N, Y, Y_N;
  integer checks = 0;
  integer errors = 0;
  integer word;
  reg [WORDS-1:0] words = 8'b10110010;

  pr_2n2n2p_inv_1 gate0 (.A(A), .A_N(A_N), .Y(middle), .Y_N(middle_N), .PC(PC0));
  pr_2n2n2p_inv_1 gate1 (.A(middle), .A_N(middle_N), .Y(Y), .Y_N(Y_N), .PC(PC1));

  task expect(input y, input y_n, input [8*8-1:0] phase);
    begin
      checks = checks + 1;
      if (Y !== y || Y_N !== y_n) begin
        errors = errors + 1;
        $display("ERROR %0t word %0d %0s: Y=%b Y_N=%b, expected %b %b", $time, word, phase, Y, Y_N, y, y_n);
      end
    end
  endtask

  // Each quarter below is one phase of gate 0; gate 1 is one phase later.
  initial begin
    {A, A_N, PC0, PC1} = 4'b0000;
    for (word = 0; word < WORDS; word = word + 1) begin
      // gate 0 evaluates, gate 1 waits
      {A, A_N} = {words[word], !words[word]};
      #(QUARTER / 2) expect(1'bz, 1'bz, "wait");

      // gate 0 holds, gate 1 evaluates
      #(QUARTER / 2) {A, A_N, PC0} = 3'b001;
      #(QUARTER / 2) expect(1'bz, 1'bz, "evaluate");

      // gate 0 recovers, gate 1 holds
      #(QUARTER / 2) {PC0, PC1} = 2'b01;
      #(QUARTER / 2) expect(words[word], !words[word], "hold");

      // gate 0 waits, gate 1 recovers
      #(QUARTER / 2) PC1 = 0;
      #(QUARTER / 2) expect(1'bz, 1'bz, "recover");
      #(QUARTER / 2);
    end
    $display("RESULT checks=%0d errors=%0d", checks, errors);
    $finish;
  end
endmodule
