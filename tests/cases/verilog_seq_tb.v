`timescale 1ns/1ps

module verilog_seq_tb;
  reg CLK = 1'b0;
  reg D = 1'b0;
  reg EN = 1'b0;
  reg SE = 1'b0;
  reg SI = 1'b0;
  reg RESET_B1 = 1'b1;
  reg RESET_B2 = 1'b1;
  wire Q, Q_N;
  integer mismatches = 0;

  zx_sedfr_dice_1 dut (.CLK(CLK), .D(D), .EN(EN), .SE(SE), .SI(SI),
    .RESET_B1(RESET_B1), .RESET_B2(RESET_B2), .Q(Q), .Q_N(Q_N));

  task check(input expected, input [8*32:1] step);
    if (Q !== expected) begin
      $display("mismatch: %0s, Q=%b, expected Q=%b", step, Q, expected);
      mismatches = mismatches + 1;
    end
  endtask

  // Each change is checked 0.1 ns after it, inside the path delay, and again 1 ns after
  initial begin
    RESET_B1 = 1'b0;
    RESET_B2 = 1'b0;
    #1 check(1'b0, "reset");
    RESET_B1 = 1'b1;
    RESET_B2 = 1'b1;

    #2 D = 1'b1;
    EN = 1'b1;
    #2 CLK = 1'b1;
    #0.1 check(1'b0, "load 1, before the clock delay");
    #0.9 check(1'b1, "load 1, after the clock delay");
    #2 CLK = 1'b0;

    #2 RESET_B1 = 1'b0;
    RESET_B2 = 1'b0;
    #0.1 check(1'b1, "reset, before the clear delay");
    #0.9 check(1'b0, "reset, after the clear delay");

    $display("finished, %0d mismatches", mismatches);
    $finish;
  end
endmodule
