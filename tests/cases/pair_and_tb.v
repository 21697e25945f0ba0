// A two-pair cell (Y = A & B) loads only while both pairs are valid
`timescale 1ns/1ps
module pair_and_tb;
  reg A, A_N, B, B_N;
  wire Y, Y_N;
  integer checks = 0;
  integer errors = 0;

  pair_and dut (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y), .Y_N(Y_N), .PC(1'b1));

  task expect(input y, input [8*16-1:0] step);
    begin
      checks = checks + 1;
      if (Y !== y || Y_N !== !y) begin
        errors = errors + 1;
        $display("ERROR %0t %0s: Y=%b Y_N=%b, expected %b %b", $time, step, Y, Y_N, y, !y);
      end
    end
  endtask

  initial begin
    {A, A_N, B, B_N} = 4'b1010;
    #1 expect(1'b1, "both valid");

    {A, A_N, B, B_N} = 4'b0100;
    #1 expect(1'b1, "B null");
    B_N = 1'bx;
    #1 expect(1'b1, "B_N x");

    {B, B_N} = 2'b10;
    #1 expect(1'b0, "B valid");

    {A, A_N, B, B_N} = 4'b0001;
    #1 expect(1'b0, "A null");
    {A, A_N, B, B_N} = 4'b1010;
    #1 expect(1'b1, "both valid");
    $display("RESULT checks=%0d errors=%0d", checks, errors);
    $finish;
  end
endmodule
