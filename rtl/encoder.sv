// Fat-tree encoder that turns the two rings' sampler words into CODE, VALID and OVR.

module encoder (
    input  logic             clk,
    input  logic             rst_n,  // released synchronously to clk by its driver
    input  logic             en,
    input  logic [15:0]      qa,
    input  logic [15:0]      qb,
    output logic signed [5:0] code,
    output logic             valid,
    output logic             ovr
);

  localparam int LATENCY = 4;          // rising edges from registering a word to the CODE that pairs it with the next word
  localparam int STARTUP_SAMPLES = 10; // 20 ns of ring start-up after EN rises
  localparam logic [4:0] OVERLOAD_CODES = 5'd3;
  localparam logic signed [5:0] FULL_CODE = 6'sd31;

  // CODE is registered on the third rising edge after the edge that registers its
  // second word, so it leaves LATENCY edges after the first. The synchroniser's second
  // flop rises on edge m, and the first word sampled 20 ns after EN rose is registered
  // on edge m + STARTUP_SAMPLES at the latest.
  localparam int VALID_EDGE = STARTUP_SAMPLES + LATENCY;

  // PHASE OF ONE RING
  // Bit i of z is q[i] xor (i mod 2) and bit i + 16 is its complement.
  function automatic logic [4:0] ring_phase(input logic [15:0] q);
    logic [31:0] z, m, boundary;
    logic [4:0] index;
    z = {~(q ^ 16'haaaa), q ^ 16'haaaa};
    for (int i = 0; i < 32; i++) begin
      m[i] = (z[(i + 31) % 32] & z[i]) | (z[i] & z[(i + 1) % 32]) | (z[(i + 31) % 32] & z[(i + 1) % 32]);
    end
    for (int i = 0; i < 32; i++) begin
      boundary[i] = m[i] & ~m[(i + 1) % 32];
    end

    // 4-level OR fat tree, one 16-input OR for each phase bit
    index[0] = |(boundary & 32'haaaaaaaa);
    index[1] = |(boundary & 32'hcccccccc);
    index[2] = |(boundary & 32'hf0f0f0f0);
    index[3] = |(boundary & 32'hff00ff00);
    index[4] = |(boundary & 32'hffff0000);
    return index;
  endfunction

  // STAGE 1: SAMPLER WORDS
  logic [15:0] word_a, word_b;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_a <= '0;
      word_b <= '0;
    end else begin
      word_a <= qa;
      word_b <= qb;
    end
  end

  // STAGE 2: MAJORITY, BOUNDARY AND FAT TREE
  logic [4:0] phase_a, phase_b;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_a <= '0;
      phase_b <= '0;
    end else begin
      phase_a <= ring_phase(word_a);
      phase_b <= ring_phase(word_b);
    end
  end

  // STAGE 3: FIRST DIFFERENCE MODULO 32
  logic [4:0] last_a, last_b;
  logic [4:0] advance_a, advance_b;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_a    <= '0;
      last_b    <= '0;
      advance_a <= '0;
      advance_b <= '0;
    end else begin
      last_a    <= phase_a;
      last_b    <= phase_b;
      advance_a <= phase_a - last_a;
      advance_b <= phase_b - last_b;
    end
  end

  // STAGE 4: RING SUBTRACTION, OVERLOAD AND CLAMP
  // In overload the code goes to full scale on the side of the faster ring. Two equally
  // starved rings give no sign, so the code is then 0.
  logic signed [5:0] difference, clamped;
  logic overload;

  assign difference = $signed({1'b0, advance_a}) - $signed({1'b0, advance_b});
  assign overload = (advance_a <= OVERLOAD_CODES) || (advance_b <= OVERLOAD_CODES);
  assign clamped = difference[5] ? -FULL_CODE : difference == 6'sd0 ? 6'sd0 : FULL_CODE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= '0;
      ovr  <= 1'b0;
    end else begin
      code <= overload ? clamped : difference;
      ovr  <= overload;
    end
  end

  // EN SYNCHRONISER, START-UP COUNTER AND VALID
  // EN low clears all three at once, with CLK running or stopped. The counter and VALID
  // are released with EN itself, but their inputs stay 0 until the synchroniser has
  // risen on a clock edge, so they leave the cleared state synchronously.
  logic clear_n;
  logic en_meta, en_sync;
  logic [3:0] startup;

  assign clear_n = en & rst_n;

  // CONTROL CLOCK GATE
  // The seven control flops hold still once VALID is high, so their clock is gated off
  // then. The enable is latched while CLK is low so that the gated clock cannot glitch.
  // EN low clears VALID asynchronously, which opens the gate for the next rising edge.
  logic control_open, control_clk;

  always_latch
    if (!clk) control_open = !valid;

  assign control_clk = clk & control_open;

  always_ff @(posedge control_clk or negedge clear_n) begin
    if (!clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  always_ff @(posedge control_clk or negedge clear_n) begin
    if (!clear_n) begin
      startup <= '0;
      valid   <= 1'b0;
    end else begin
      if (en_sync && startup != 4'(VALID_EDGE - 1))
        startup <= startup + 4'd1;
      valid <= en_sync && startup == 4'(VALID_EDGE - 1);
    end
  end

endmodule
