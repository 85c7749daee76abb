// Delay models for the pulse test

`timescale 1ns/1ps

module delay_model (input A, output X);
  buf (X, A);
  specify
    (A => X) = (1.6, 1.6);
  endspecify
endmodule

module delay_model_pathpulse_pass (input A, output X);
  buf (X, A);
  specify
    specparam PATHPULSE$A$X = (0, 0);
    (A => X) = (1.6, 1.6);
  endspecify
endmodule

module delay_model_pathpulse_reject (input A, output X);
  buf (X, A);
  specify
    specparam PATHPULSE$A$X = (1.6, 1.6);
    (A => X) = (1.6, 1.6);
  endspecify
endmodule

module delay_model_gate (input A, output X);
  buf #(1.6, 1.6) (X, A);
endmodule

module delay_model_transport (input A, output X);
  reg out;
  assign X = out;

  // Use an intra-assignment nonblocking delay, which is a transport delay and keeps every pulse
  always @(A) out <= #1.6 A;
endmodule
