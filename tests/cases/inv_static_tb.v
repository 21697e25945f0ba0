// pr_2n2n2p_inv_1 with PC tied high and legal inputs is a static inverter
`timescale 1ns/1ps
module inv_static_tb;
  reg A;
  wire Y, Y_N;
  integer checks = 0;
  integer errors = 0;
  integer step;
  reg [5:0] pattern = 6'b011010;

  pr_2n2n2p_inv_1 dut (.A(A), .A_N(!A), .Y(Y), .Y_N(Y_N), .PC(1'b1));

  initial begin
    for (step = 0; step < 6; step = step + 1) begin
      A = pattern[step];
      #1 checks = checks + 1;
      if (Y !== !A || Y_N !== A) begin
        errors = errors + 1;
        $display("ERROR %0t A=%b: Y=%b Y_N=%b", $time, A, Y, Y_N);
      end
    end
    $display("RESULT checks=%0d errors=%0d", checks, errors);
    $finish;
  end
endmodule
