// Real-number model of the Traphos macro, with the decode of the encoder.
`timescale 1ps / 1fs

module traphos_model #(
    parameter real STEP_PS = 20.0,       // integration step
    parameter real POLE_NS = 3.0,        // ring bias pole
    parameter int  POINTS_MAX = 64
) (
    input  real               VDD,
    input  real               VDDH,
    input  real               VSS,
    input  real               INP,
    input  real               INN,
    input  real               IBIAS,
    input  logic              EN,
    input  logic              RST_N,
    input  logic              CLK,
    output logic [15:0]       QA,
    output logic [15:0]       QB,
    output logic signed [5:0] CODE,
    output logic              OVR,
    output logic              VALID
);

    localparam int STAGES = 16;
    localparam int CODES = 2 * STAGES;
    localparam real PRESET = 15.5 / CODES;   // EN low reads as phase 15

    // CURVES
    // One row a DC level: differential input (V), ring A and ring B frequency (Hz),
    // sorted by input. Outside the table the end values hold.
    real level [POINTS_MAX];
    real freq_a [POINTS_MAX];
    real freq_b [POINTS_MAX];
    int  points;

    // NOISE
    // One row a sample: input noise common to both rings (V), each ring's own input
    // noise (V) and each ring's phase noise over the sample (cycles).
    real noise_common [];
    real noise_a [];
    real noise_b [];
    real jitter_a [];
    real jitter_b [];
    int  noise_rows;

    initial begin
        string path;
        int    file, count;
        real   v, fa, fb, n0, n1, n2, j0, j1;

        points = 0;
        if (!$value$plusargs("curves=%s", path)) $fatal(1, "model: no +curves file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f %f\n", v, fa, fb);
            if (count == 3) begin
                if (points == POINTS_MAX) $fatal(1, "model: more than %0d curve points", POINTS_MAX);
                if (points > 0 && v <= level[points - 1]) $fatal(1, "model: curve levels must rise");
                level[points] = v;
                freq_a[points] = fa;
                freq_b[points] = fb;
                points++;
            end else if (count > 0 || !$feof(file)) $fatal(1, "model: unreadable line in %s", path);
        end
        $fclose(file);
        if (points < 2) $fatal(1, "model: %0d curve points, two or more needed", points);

        noise_rows = 0;
        if ($value$plusargs("noise=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model: cannot open %s", path);
            count = $fscanf(file, "%d\n", noise_rows);
            if (count != 1 || noise_rows < 1) $fatal(1, "model: %s lacks its row count", path);
            noise_common = new[noise_rows];
            noise_a = new[noise_rows];
            noise_b = new[noise_rows];
            jitter_a = new[noise_rows];
            jitter_b = new[noise_rows];
            for (int row = 0; row < noise_rows; row++) begin
                count = $fscanf(file, "%f %f %f %f %f\n", n0, n1, n2, j0, j1);
                if (count != 5) $fatal(1, "model: unreadable noise row %0d in %s", row, path);
                noise_common[row] = n0;
                noise_a[row] = n1;
                noise_b[row] = n2;
                jitter_a[row] = j0;
                jitter_b[row] = j1;
            end
            $fclose(file);
        end
    end

    function automatic real curve(input real v, input bit ring_b);
        int k;
        real share, low, high;
        if (v <= level[0]) return ring_b ? freq_b[0] : freq_a[0];
        if (v >= level[points - 1]) return ring_b ? freq_b[points - 1] : freq_a[points - 1];
        k = 0;
        while (level[k + 1] < v) k++;
        share = (v - level[k]) / (level[k + 1] - level[k]);
        low = ring_b ? freq_b[k] : freq_a[k];
        high = ring_b ? freq_b[k + 1] : freq_a[k + 1];
        return low + share * (high - low);
    endfunction

    // TRANSCONDUCTOR, BIAS POLE AND PHASE INTEGRATION
    // Phases are in ring cycles, kept in [0, 1).
    real vin, bias_a, bias_b, phase_a, phase_b;
    int  sample;

    initial begin
        bias_a = 0.0;
        bias_b = 0.0;
        phase_a = PRESET;
        phase_b = PRESET;
        sample = 0;
    end

    always begin
        real lag;
        lag = 1.0 - $exp(-STEP_PS / (POLE_NS * 1000.0));
        #(STEP_PS);
        vin = INP - INN;
        if (noise_rows > 0) begin
            bias_a += (vin + noise_common[sample % noise_rows] + noise_a[sample % noise_rows] - bias_a) * lag;
            bias_b += (vin + noise_common[sample % noise_rows] + noise_b[sample % noise_rows] - bias_b) * lag;
        end else begin
            bias_a += (vin - bias_a) * lag;
            bias_b += (vin - bias_b) * lag;
        end
        if (EN) begin
            phase_a += curve(bias_a, 1'b0) * STEP_PS * 1e-12;
            phase_b += curve(bias_b, 1'b1) * STEP_PS * 1e-12;
            phase_a -= $floor(phase_a);
            phase_b -= $floor(phase_b);
        end else begin
            phase_a = PRESET;
            phase_b = PRESET;
        end
    end

    // SAMPLERS
    function automatic logic [15:0] sampler_word(input real ring_phase);
        int position;
        logic [CODES-1:0] w;
        position = int'($floor(ring_phase * CODES)) % CODES;
        for (int k = 0; k < CODES; k++) w[k] = ((position - k + CODES) % CODES) < STAGES;
        for (int i = 0; i < STAGES; i++) sampler_word[i] = w[i] ^ i[0];
    endfunction

    initial begin
        QA = sampler_word(PRESET);
        QB = sampler_word(PRESET);
    end

    always @(negedge CLK) begin
        if (EN && noise_rows > 0) begin
            phase_a += jitter_a[sample % noise_rows];
            phase_b += jitter_b[sample % noise_rows];
            phase_a -= $floor(phase_a);
            phase_b -= $floor(phase_b);
        end
        QA <= sampler_word(phase_a);
        QB <= sampler_word(phase_b);
        sample <= sample + 1;
    end

    // DECODE
    traphos_decode decode (
        .clk(CLK), .rst_n(RST_N), .en(EN), .qa(QA), .qb(QB),
        .code(CODE), .ovr(OVR), .valid(VALID), .multi_boundary_words()
    );

endmodule
