`timescale 1ns / 1ps

module encoder_reset;

  logic clk, rst_n, en;
  logic [15:0] qa, qb;
  logic signed [5:0] code;
  logic valid, ovr;
  int unknown_outputs = 0;
  int phase_a = 3, phase_b = 20;

  encoder dut (.*);

  function automatic logic [15:0] word_for_phase(int phase);
    logic [15:0] q;
    for (int i = 0; i < 16; i++)
      q[i] = ((((phase - i) % 32) + 32) % 32 < 16) ^ (i % 2);
    return q;
  endfunction

  task automatic count_unknown(string when);
    if ($isunknown(code)) begin
      unknown_outputs++;
      $display("unknown CODE %b %s at %0t", code, when, $time);
    end
    if ($isunknown(valid)) begin
      unknown_outputs++;
      $display("unknown VALID %s at %0t", when, $time);
    end
    if ($isunknown(ovr)) begin
      unknown_outputs++;
      $display("unknown OVR %s at %0t", when, $time);
    end
  endtask

  task automatic half_cycle_high;
    clk = 1'b1;
    #0.1 count_unknown("after a rising edge");
    #0.9;
  endtask

  task automatic next_words;
    phase_a = (phase_a + 13) % 32;
    phase_b = (phase_b + 9) % 32;
    qa = word_for_phase(phase_a);
    qb = word_for_phase(phase_b);
  endtask

  // Without +clocked_reset CLK stays low through the whole reset, so every register
  // keeps its power-up x unless its reset clears it. With it, CLK runs during reset
  // while the inputs are x.
  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    en = 1'bx;
    qa = 'x;
    qb = 'x;

    // RESET
    #5 count_unknown("in reset");
    if ($test$plusargs("clocked_reset")) begin
      repeat (6) begin
        half_cycle_high();
        clk = 1'b0;
        #0.5 count_unknown("in reset");
        #0.5;
      end
    end

    // RELEASE ON A FALLING EDGE WITH DEFINED INPUTS
    #0.5 rst_n = 1'b1;
    en = 1'b1;
    next_words();
    #0.1 count_unknown("just after release");
    #0.4;
    repeat (40) begin
      half_cycle_high();
      clk = 1'b0;
      #0.2 next_words();
      #0.8;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
