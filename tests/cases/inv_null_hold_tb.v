// pr_2n2n2p_inv_1 keeps its output while its input pair is null in hold
`timescale 1ns/1ps
module inv_null_hold_tb;
  reg A, A_N, PC;
  wire Y, Y_N;
  integer checks = 0;
  integer errors = 0;

  pr_2n2n2p_inv_1 dut (.A(A), .A_N(A_N), .Y(Y), .Y_N(Y_N), .PC(PC));

  task expect(input y, input y_n, input [8*12-1:0] pair);
    begin
      checks = checks + 1;
      if (Y !== y || Y_N !== y_n) begin
        errors = errors + 1;
        $display("ERROR %0t input %0s: Y=%b Y_N=%b, expected %b %b", $time, pair, Y, Y_N, y, y_n);
      end
    end
  endtask

  // Null pairs applied one after another in the same hold phase
  task null_pairs(input y);
    begin
      #1 {A, A_N} = 2'b00;
      #1 expect(y, !y, "both low");
      {A, A_N} = 2'bxx;
      #1 expect(y, !y, "both x");
      {A, A_N} = 2'bzz;
      #1 expect(y, !y, "both z");
      {A, A_N} = {1'bx, 1'b1};
      #1 expect(y, !y, "A x");
      {A, A_N} = {1'b0, 1'bz};
      #1 expect(y, !y, "A_N z");
    end
  endtask

  initial begin
    {A, A_N, PC} = 3'b100;
    #5 PC = 1;
    null_pairs(1'b0);

    // a valid pair loads the latch whatever PC is
    {A, A_N} = 2'b01;
    #1 expect(1'b1, 1'b0, "valid 0");
    null_pairs(1'b1);

    {A, A_N} = 2'b10;
    #1 expect(1'b0, 1'b1, "valid 1");
    $display("RESULT checks=%0d errors=%0d", checks, errors);
    $finish;
  end
endmodule
