// One pr_2n2n2p_inv_1 through the four phases of its power clock
`timescale 1ns/1ps
module inv_phases_tb;
  localparam real QUARTER = 5.0;

  reg A, A_N, PC;
  wire Y, Y_N;
  integer checks = 0;
  integer errors = 0;
  integer word;
  reg [5:0] words = 6'b100110;

  pr_2n2n2p_inv_1 dut (.A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N), .PC(PC));

  task expect(input y, input y_n, input [8*8-1:0] phase);
    begin
      checks = checks + 1;
      if (Y !== y || Y_N !== y_n) begin
        errors = errors + 1;
        $display("ERROR %0t word %0d %0s: Y=%b Y_N=%b, expected %b %b", $time, word, phase, Y, Y_N, y, y_n);
      end
    end
  endtask

  initial begin
    {A, A_N, PC} = 3'b000;
    for (word = 0; word < 6; word = word + 1) begin
      // evaluate: input valid, PC low
      {A, A_N} = {words[word], !words[word]};
      #(QUARTER / 2) expect(1'bz, 1'bz, "evaluate");

      // hold: input null, output driven
      #(QUARTER / 2) {A, A_N, PC} = 3'b001;
      #(QUARTER / 2) expect(!words[word], words[word], "hold");

      // recover and wait
      #(QUARTER / 2) PC = 0;
      #(QUARTER / 2) expect(1'bz, 1'bz, "recover");
      #QUARTER expect(1'bz, 1'bz, "wait");
      #(QUARTER / 2);
    end
    $display("RESULT checks=%0d errors=%0d", checks, errors);
    $finish;
  end
endmodule
