// Pulse test of the delay models

`timescale 1ns/1ps

module delay_model_tb;
  reg a = 1'b0;
  reg run = 1'b0;
  wire [4:0] x;
  integer rises [0:4][0:2];
  real first [0:4][0:2];
  integer i, j;

  delay_model specify_path (.A(a), .X(x[0]));
  delay_model_pathpulse_pass pathpulse_pass (.A(a), .X(x[1]));
  delay_model_pathpulse_reject pathpulse_reject (.A(a), .X(x[2]));
  delay_model_gate gate_delay (.A(a), .X(x[3]));
  delay_model_transport transport (.A(a), .X(x[4]));

  // Clear the counters
  initial
    for (i = 0; i < 5; i = i + 1)
      for (j = 0; j < 3; j = j + 1) begin
        rises[i][j] = 0;
        first[i][j] = 0.0;
      end

  // Drive a 1 ns pulse, a 3 ns pulse, then 20 cycles of a 500 MHz clock
  initial begin
    #10 a = 1'b1;
    #1 a = 1'b0;
    #9 a = 1'b1;
    #3 a = 1'b0;
    #6.5 run = 1'b1;
    #40 run = 1'b0;
    #10.5;
    report("specify path", 0);
    report("PATHPULSE$ = (0, 0)", 1);
    report("PATHPULSE$ = (1.6, 1.6)", 2);
    report("gate delay buf #(1.6, 1.6)", 3);
    report("transport model", 4);
    $finish;
  end

  always #1 if (run) a = ~a;

  // Count rising edges of each output in each window
  genvar k;
  for (k = 0; k < 5; k = k + 1) begin : count
    always @(posedge x[k]) if ($realtime > 5.0) begin
      j = $realtime < 20.0 ? 0 : $realtime < 30.0 ? 1 : 2;
      if (rises[k][j] == 0) first[k][j] = $realtime;
      rises[k][j] = rises[k][j] + 1;
    end
  end

  task report(input [8*32-1:0] name, input integer model);
    $display("%0s: 1 ns pulse at 10 ns: %0d rise(s) first %0.3f | 3 ns pulse at 20 ns: %0d rise(s) first %0.3f | 20-cycle clock from 30 ns: %0d rises first %0.3f",
             name, rises[model][0], first[model][0], rises[model][1], first[model][1], rises[model][2], first[model][2]);
  endtask
endmodule
