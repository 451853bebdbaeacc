// Drives the model with a sine or a piecewise-linear input and writes every sample.
`timescale 1ps / 1fs

module model_bench;

    // STIMULUS
    // +tone=AMPLITUDE,FREQUENCY,DELAY gives INP - INN = AMPLITUDE sin(2 pi FREQUENCY (t - DELAY))
    // at every time, so a sine crosses zero going up at DELAY. +pwl=FILE takes time (s) and input (V) pairs.
    real amplitude, frequency, delay;
    real start_seconds, start_a, start_b;
    real pwl_time [$];
    real pwl_value [$];
    int  samples;
    int  out;
    string path;

    real vin;
    logic clk, en, rst_n;
    logic [15:0] qa, qb;
    logic signed [5:0] code;
    logic ovr, valid;

    traphos_model #(.POLE_NS(`POLE_NS)) dut (
        .VDD(1.2), .VDDH(3.3), .VSS(0.0),
        .INP(1.0 + vin / 2), .INN(1.0 - vin / 2), .IBIAS(10e-6),
        .EN(en), .RST_N(rst_n), .CLK(clk), .QA(qa), .QB(qb), .CODE(code), .OVR(ovr), .VALID(valid)
    );

    function automatic real input_at(input real seconds);
        int k;
        if (pwl_time.size() == 0)
            return amplitude * $sin(2.0 * 3.141592653589793 * frequency * (seconds - delay));
        if (seconds <= pwl_time[0]) return pwl_value[0];
        if (seconds >= pwl_time[pwl_time.size() - 1]) return pwl_value[pwl_value.size() - 1];
        k = 0;
        while (pwl_time[k + 1] < seconds) k++;
        return pwl_value[k] + (seconds - pwl_time[k]) / (pwl_time[k + 1] - pwl_time[k]) * (pwl_value[k + 1] - pwl_value[k]);
    endfunction

    initial begin
        string text;
        int file, count;
        real t, v;
        amplitude = 0.0;
        frequency = 0.0;
        delay = 0.0;
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "bench: no +samples");
        if ($value$plusargs("tone=%s", text)) begin
            count = $sscanf(text, "%f,%f,%f", amplitude, frequency, delay);
            if (count != 3) $fatal(1, "bench: +tone needs amplitude, frequency and delay");
        end else if ($value$plusargs("pwl=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "bench: cannot open %s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%f %f\n", t, v);
                if (count != 2) $fatal(1, "bench: unreadable line in %s", path);
                pwl_time.push_back(t);
                pwl_value.push_back(v);
            end
            $fclose(file);
            if (pwl_time.size() < 2) $fatal(1, "bench: %s holds fewer than two points", path);
        end else $fatal(1, "bench: no +tone or +pwl");
        start_seconds = -1.0;
        if ($value$plusargs("start=%s", text)) begin
            count = $sscanf(text, "%f,%f,%f", start_seconds, start_a, start_b);
            if (count != 3 || start_seconds <= 2e-9) $fatal(1, "bench: +start needs a time after EN rises and both rings' phases");
        end
        if (!$value$plusargs("out=%s", path)) $fatal(1, "bench: no +out file");
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "bench: cannot open %s", path);
    end

    // INPUT, CLOCK, RESET AND ENABLE
    // CLK rises at 0 and falls at 1 ns in each 2 ns period, EN rises at 2 ns, as in the macro benches.
    // RST_N is released on the first falling edge, before EN rises.
    always begin
        #(10.0);
        vin = input_at($realtime * 1e-12);
    end

    initial begin
        vin = 0.0;
        clk = 1'b0;
        en = 1'b0;
        rst_n = 1'b0;
        #(1000.0) rst_n = 1'b1;
        #(1000.0) en = 1'b1;
    end

    always begin
        clk = 1'b1;
        #(1000.0);
        clk = 1'b0;
        #(1000.0);
    end

    // START STATE
    // +start=TIME,PHASE_A,PHASE_B puts both rings at the given phases (cycles) at TIME (s),
    // where the transistor rings stand after their start-up.
    initial begin
        #(1.0);
        if (start_seconds > 0.0) begin
            #(start_seconds * 1e12 - 1.0);
            dut.phase_a = start_a;
            dut.phase_b = start_b;
        end
    end

    // RECORD
    // Each row is written 100 ps after the rising edge that decodes it: the time of the
    // sampling edge (s), QA, QB, CODE and the count of ring words the decode has read
    // with more than one boundary so far.
    int written = 0;
    always @(posedge clk) begin
        #(100.0);
        if ($realtime > 2000.0) begin
            $fwrite(out, "%.6e %h %h %0d %0d\n", ($realtime - 1100.0) * 1e-12, qa, qb, code, dut.decode.multi_boundary_words);
            written++;
            if (written == samples) begin
                $fclose(out);
                $finish;
            end
        end
    end

endmodule
