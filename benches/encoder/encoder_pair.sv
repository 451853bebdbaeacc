// The encoder beside the model's decode, with the model delayed to the encoder's latency.

module encoder_pair (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              en,
    input  logic [15:0]       qa,
    input  logic [15:0]       qb,
    output logic signed [5:0] code,
    output logic              valid,
    output logic              ovr,
    output logic signed [5:0] model_code,   // model's CODE, three rising edges late
    output logic              model_ovr,
    output logic              model_valid,
    output int                model_phase_a, // model's reading of qa as it stands
    output int                model_phase_b,
    output int                multi_boundary_words
);

  localparam int DELAY = 3;  // the model registers CODE with its second word, the encoder three edges later

  encoder dut (
      .clk(clk), .rst_n(rst_n), .en(en), .qa(qa), .qb(qb),
      .code(code), .valid(valid), .ovr(ovr)
  );

  logic signed [5:0] decoded_code;
  logic decoded_ovr;

  traphos_decode model (
      .clk(clk), .rst_n(rst_n), .en(en), .qa(qa), .qb(qb),
      .code(decoded_code), .ovr(decoded_ovr), .valid(model_valid),
      .multi_boundary_words(multi_boundary_words)
  );

  assign model_phase_a = model.phase_a;
  assign model_phase_b = model.phase_b;

  // LATENCY ALIGNMENT
  logic signed [5:0] code_delay[DELAY];
  logic ovr_delay[DELAY];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < DELAY; i++) begin
        code_delay[i] <= '0;
        ovr_delay[i]  <= 1'b0;
      end
    end else begin
      code_delay[0] <= decoded_code;
      ovr_delay[0]  <= decoded_ovr;
      for (int i = 1; i < DELAY; i++) begin
        code_delay[i] <= code_delay[i-1];
        ovr_delay[i]  <= ovr_delay[i-1];
      end
    end
  end

  assign model_code = code_delay[DELAY-1];
  assign model_ovr  = ovr_delay[DELAY-1];

endmodule
