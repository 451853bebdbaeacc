// Decode of the Traphos model, from the two rings' sampler words to CODE, OVR and VALID.

module traphos_decode (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              en,
    input  logic [15:0]       qa,
    input  logic [15:0]       qb,
    output logic signed [5:0] code,
    output logic              ovr,
    output logic              valid,
    output int                multi_boundary_words  // ring words read with more than one boundary
);

    localparam int STAGES = 16;
    localparam int CODES = 2 * STAGES;
    localparam int OVERLOAD_CODES = 3;
    localparam int FULL_CODE = 31;
    localparam int VALID_EDGES = 16;  // 2 synchroniser edges, 10 start-up samples, 4 pipeline edges

    // RING PHASE
    // Thermometer word z, circular three-input majority m, and a boundary wherever a 1
    // is followed by a 0. A word with several boundaries reads the OR of their
    // positions, which is what the encoder's fat tree gives, and it is counted.
    function automatic int ring_phase(input logic [15:0] q, output int boundaries);
        logic [CODES-1:0] z, m;
        int position;
        for (int i = 0; i < STAGES; i++) begin
            z[i] = q[i] ^ i[0];
            z[i + STAGES] = ~(q[i] ^ i[0]);
        end
        for (int k = 0; k < CODES; k++)
            m[k] = int'(z[(k + CODES - 1) % CODES]) + int'(z[k]) + int'(z[(k + 1) % CODES]) >= 2;
        boundaries = 0;
        position = 0;
        for (int k = 0; k < CODES; k++)
            if (m[k] && !m[(k + 1) % CODES]) begin
                boundaries++;
                position |= k;
            end
        return position;
    endfunction

    // OVERLOAD AND CODE
    // A ring that advances OVERLOAD_CODES or fewer in a sample is starved, and the code
    // goes to full scale towards the faster ring, or to 0 when neither is faster.
    function automatic logic overloaded(input int advance_a, input int advance_b);
        return advance_a <= OVERLOAD_CODES || advance_b <= OVERLOAD_CODES;
    endfunction

    function automatic logic signed [5:0] output_code(input int advance_a, input int advance_b);
        if (!overloaded(advance_a, advance_b)) return 6'(advance_a - advance_b);
        if (advance_a > advance_b) return 6'(FULL_CODE);
        if (advance_a < advance_b) return 6'(-FULL_CODE);
        return 6'd0;
    endfunction

    // PHASES AND ADVANCES
    int phase_a, phase_b, boundaries_a, boundaries_b;
    int last_a, last_b;  // phases of the words read on the last edge
    int advance_a, advance_b;
    int multi_boundary;

    initial multi_boundary = 0;

    always_comb begin
        phase_a = ring_phase(qa, boundaries_a);
        phase_b = ring_phase(qb, boundaries_b);
        advance_a = (phase_a - last_a + CODES) % CODES;
        advance_b = (phase_b - last_b + CODES) % CODES;
    end

    // CODE OF THE WORD SAMPLED ON THE LAST FALLING EDGE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_a <= 0;
            last_b <= 0;
            code <= '0;
            ovr <= 1'b0;
        end else begin
            last_a <= phase_a;
            last_b <= phase_b;
            code <= output_code(advance_a, advance_b);
            ovr <= overloaded(advance_a, advance_b);
            multi_boundary <= multi_boundary + int'(boundaries_a > 1) + int'(boundaries_b > 1);
        end
    end

    assign multi_boundary_words = multi_boundary;

    // VALID
    // Rising edges are counted while EN and RST_N are both high, and either going low
    // clears the count at once, with CLK running or stopped.
    logic running;
    int edges;

    assign running = en & rst_n;

    always_ff @(posedge clk or negedge running) begin
        if (!running) edges <= 0;
        else if (edges < VALID_EDGES) edges <= edges + 1;
    end

    assign valid = edges == VALID_EDGES;

endmodule
