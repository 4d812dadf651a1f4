`timescale 1ns/1ps

module sedfr_model_tb;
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

  task check(input expected, input [8*40:1] step);
    begin
      #1;
      if (Q !== expected || Q_N !== ~expected) begin
        $display("mismatch: %0s, Q=%b Q_N=%b, expected Q=%b", step, Q, Q_N, expected);
        mismatches = mismatches + 1;
      end
    end
  endtask

  task pulse;
    begin
      #4 CLK = 1'b1;
      #5 CLK = 1'b0;
    end
  endtask

  task load(input value);
    begin
      SE = 1'b0;
      EN = 1'b1;
      D = value;
      pulse;
    end
  endtask

  initial begin
    // RESET WITH BOTH PINS
    check(1'bx, "power-up");
    RESET_B1 = 1'b0;
    RESET_B2 = 1'b0;
    check(1'b0, "both resets low");
    D = 1'b1;
    EN = 1'b1;
    pulse;
    check(1'b0, "clock during reset");
    RESET_B1 = 1'b1;
    RESET_B2 = 1'b1;
    check(1'b0, "both resets released");

    // CAPTURE AND HOLD
    load(1'b1);
    check(1'b1, "capture D = 1");
    load(1'b0);
    check(1'b0, "capture D = 0");
    load(1'b1);
    EN = 1'b0;
    D = 1'b0;
    pulse;
    check(1'b1, "hold with EN = 0");

    // SCAN
    SE = 1'b1;
    SI = 1'b0;
    pulse;
    check(1'b0, "scan SI = 0");
    SI = 1'b1;
    pulse;
    check(1'b1, "scan SI = 1");
    EN = 1'b1;
    D = 1'b1;
    SI = 1'b0;
    pulse;
    check(1'b0, "SE over EN, SI = 0");
    D = 1'b0;
    SI = 1'b1;
    pulse;
    check(1'b1, "SE over EN, SI = 1");

    // ASYNCHRONOUS RESET
    #3;
    RESET_B1 = 1'b0;
    RESET_B2 = 1'b0;
    check(1'b0, "reset without a clock");
    RESET_B1 = 1'b1;
    RESET_B2 = 1'b1;

    // ONE RESET PIN ALONE
    load(1'b1);
    RESET_B1 = 1'b0;
    check(1'bx, "RESET_B1 low alone");
    pulse;
    check(1'bx, "clock with RESET_B1 low alone");
    RESET_B1 = 1'b1;
    check(1'bx, "RESET_B1 released");
    load(1'b1);
    check(1'b1, "capture after RESET_B1 alone");

    RESET_B2 = 1'b0;
    check(1'bx, "RESET_B2 low alone");
    RESET_B2 = 1'b1;
    check(1'bx, "RESET_B2 released");
    load(1'b0);
    check(1'b0, "capture after RESET_B2 alone");

    RESET_B1 = 1'b0;
    RESET_B2 = 1'b0;
    check(1'b0, "both resets low again");
    RESET_B1 = 1'b1;
    check(1'bx, "RESET_B1 released first");
    RESET_B2 = 1'b1;
    check(1'bx, "RESET_B2 released last");

    // UNKNOWN INPUTS
    load(1'b0);
    load(1'bx);
    check(1'bx, "capture D = x");
    load(1'b1);
    SE = 1'bx;
    SI = 1'b0;
    D = 1'b1;
    pulse;
    check(1'bx, "SE = x with SI and D apart");
    load(1'b1);
    RESET_B2 = 1'bx;
    check(1'bx, "RESET_B2 = x");

    $display("finished, %0d mismatches", mismatches);
    $finish;
  end
endmodule
