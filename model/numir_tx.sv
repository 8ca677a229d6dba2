// ---------------------------------------------------------------------------------------------------------
// numir_tx.sv   real-number model of the NUMIR transmitter
// ---------------------------------------------------------------------------------------------------------
//
// ANT = H_driver(s) H_shaper(s, VCON) imp(t), each H(s) a product of second-order sections in s (Grad/s) fitted
// from the transistors' AC runs (bench/model.tcl), and imp(t) a trapezoid fired by each rising CLK edge that finds
// DQ high. The sections run at a fixed 1 ps step through the bilinear transform. Parameters come from a text file,
// +numir_params=FILE (default model/numir_tx_tt.params). V_CON is read at each firing edge.

`timescale 1ps/1fs

module numir_tx (
    input  logic CLK,
    input  logic DATA,
    input  logic TEST,
    input  logic RST_N,
    input  real  VCON,
    output real  ANT
);
    logic dq;

    numir_ctrl ctrl (.clk(CLK), .data(DATA), .test(TEST), .rst_n(RST_N), .dq(dq));
    numir_tx_analog analog (.clk(CLK), .dq(dq), .vcon(VCON), .ant(ANT));
endmodule

module numir_tx_analog (
    input  logic clk,
    input  logic dq,
    input  real  vcon,
    output real  ant
);
    localparam real STEP_S = 1.0e-12;
    localparam real BILINEAR_K = 2.0 / (STEP_S * 1.0e9);   // s in Grad/s
    localparam int  MAX_SECTIONS = 12;

    // chains: 0 shaper at V_CON low, 1 shaper at V_CON high, 2 driver with the pad
    real b0 [0:3*MAX_SECTIONS-1];
    real b1 [0:3*MAX_SECTIONS-1];
    real b2 [0:3*MAX_SECTIONS-1];
    real a1 [0:3*MAX_SECTIONS-1];
    real a2 [0:3*MAX_SECTIONS-1];
    real w1 [0:3*MAX_SECTIONS-1];
    real w2 [0:3*MAX_SECTIONS-1];
    int  sections [0:2];

    localparam int  MAX_RESPONSE = 20000;

    real imp_amp, imp_delay, imp_rise, imp_top, imp_fall;
    real vcon_threshold;

    // ---- parameters ----
    function automatic void add_section(input int chain, input real n2, input real n1, input real n0,
                                        input real d2, input real d1, input real d0);
        int  i;
        real k2, norm;
        i = chain * MAX_SECTIONS + sections[chain];
        if (sections[chain] == MAX_SECTIONS) $fatal(1, "numir_tx: more than %0d sections in chain %0d", MAX_SECTIONS, chain);
        k2 = BILINEAR_K * BILINEAR_K;
        norm = d2 * k2 + d1 * BILINEAR_K + d0;
        b0[i] = (n2 * k2 + n1 * BILINEAR_K + n0) / norm;
        b1[i] = (2.0 * n0 - 2.0 * n2 * k2) / norm;
        b2[i] = (n2 * k2 - n1 * BILINEAR_K + n0) / norm;
        a1[i] = (2.0 * d0 - 2.0 * d2 * k2) / norm;
        a2[i] = (d2 * k2 - d1 * BILINEAR_K + d0) / norm;
        w1[i] = 0.0;
        w2[i] = 0.0;
        sections[chain] = sections[chain] + 1;
    endfunction

    initial begin
        string path, key, chain_name;
        int    fd, n, chain, got;
        real   n2, n1, n0, d2, d1, d0;

        sections[0] = 0; sections[1] = 0; sections[2] = 0;
        got = 0;
        if (!$value$plusargs("numir_params=%s", path)) path = "model/numir_tx_tt.params";
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "numir_tx: cannot open %s", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s", key);
            if (n != 1) break;
            if (key == "impulse") begin
                n = $fscanf(fd, "%f %f %f %f %f", imp_amp, imp_delay, imp_rise, imp_top, imp_fall);
                if (n != 5) $fatal(1, "numir_tx: %s: bad impulse line", path);
                got = got | 1;
            end else if (key == "vcon_threshold") begin
                n = $fscanf(fd, "%f", vcon_threshold);
                if (n != 1) $fatal(1, "numir_tx: %s: bad vcon_threshold line", path);
                got = got | 2;
            end else if (key == "section") begin
                n = $fscanf(fd, "%s %f %f %f %f %f %f", chain_name, n2, n1, n0, d2, d1, d0);
                if (n != 7) $fatal(1, "numir_tx: %s: bad section line", path);
                if (chain_name == "low") chain = 0;
                else if (chain_name == "high") chain = 1;
                else if (chain_name == "driver") chain = 2;
                else $fatal(1, "numir_tx: %s: unknown chain %s", path, chain_name);
                add_section(chain, n2, n1, n0, d2, d1, d0);
            end else begin
                // comments and figures for the reader: skip to the end of the line
                n = $fgets(key, fd);
            end
        end
        $fclose(fd);
        if (got != 3 || sections[0] == 0 || sections[1] == 0 || sections[2] == 0)
            $fatal(1, "numir_tx: %s lacks the impulse, the threshold or a chain", path);
    end

    // ---- impulse ----
    function automatic real trapezoid(input real u);
        u = u - imp_delay;
        if (u <= 0.0) return 0.0;
        if (u < imp_rise) return imp_amp * u / imp_rise;
        u = u - imp_rise;
        if (u < imp_top) return imp_amp;
        u = u - imp_top;
        if (u < imp_fall) return imp_amp * (1.0 - u / imp_fall);
        return 0.0;
    endfunction

    // ---- sections, transposed direct form II ----
    function automatic real run_chain(input int chain, input real x);
        int  i, k;
        real y;
        for (k = 0; k < sections[chain]; k = k + 1) begin
            i = chain * MAX_SECTIONS + k;
            y = b0[i] * x + w1[i];
            w1[i] = b1[i] * x - a1[i] * y + w2[i];
            w2[i] = b2[i] * x - a2[i] * y;
            x = y;
        end
        return x;
    endfunction

    function automatic void clear_chain(input int chain);
        int k;
        for (k = 0; k < MAX_SECTIONS; k = k + 1) begin
            w1[chain * MAX_SECTIONS + k] = 0.0;
            w2[chain * MAX_SECTIONS + k] = 0.0;
        end
    endfunction

    // ---- pulse response ----
    // The chain is linear, so each pulse at ANT is the response to one impulse from its CLK edge: the sections run
    // once per V_CON level at start, and the pulses add. The response is kept until it stays under 1e-6 of its peak.
    real response [0:2*MAX_RESPONSE-1];
    int  response_length [0:1];

    task automatic make_response(input int level);
        int  k, last;
        real y, peak;
        clear_chain(level);
        clear_chain(2);
        peak = 0.0;
        last = 0;
        for (k = 0; k < MAX_RESPONSE; k = k + 1) begin
            y = run_chain(2, run_chain(level, trapezoid(k * STEP_S)));
            response[level * MAX_RESPONSE + k] = y;
            if (y > peak) peak = y;
            if (-y > peak) peak = -y;
        end
        for (k = 0; k < MAX_RESPONSE; k = k + 1)
            if (response[level * MAX_RESPONSE + k] > 1.0e-6 * peak || -response[level * MAX_RESPONSE + k] > 1.0e-6 * peak)
                last = k;
        if (last > MAX_RESPONSE - 100) $fatal(1, "numir_tx: the pulse response does not decay within %0d ps", MAX_RESPONSE);
        response_length[level] = last + 1;
    endtask

    // ---- pulses at ANT ----
    localparam int MAX_PULSES = 8;
    longint fire_step [0:MAX_PULSES-1];
    int     fire_level [0:MAX_PULSES-1];
    int     active, level;
    event   fired;
    longint now;

    always @(posedge clk)
        if (dq === 1'b1) begin
            if (active == MAX_PULSES) $fatal(1, "numir_tx: more than %0d pulses overlap", MAX_PULSES);
            fire_step[active] = $rtoi($realtime);
            fire_level[active] = (vcon > vcon_threshold) ? 1 : 0;
            active = active + 1;
            -> fired;
        end

    initial begin
        real sum;
        int  i, k;
        ant = 0.0;
        active = 0;
        #0;
        make_response(0);
        make_response(1);
        forever begin
            if (active == 0) begin
                ant = 0.0;
                @(fired);
            end
            now = $rtoi($realtime);
            sum = 0.0;
            i = 0;
            while (i < active) begin
                k = now - fire_step[i];
                if (k >= response_length[fire_level[i]]) begin
                    active = active - 1;
                    fire_step[i] = fire_step[active];
                    fire_level[i] = fire_level[active];
                end else begin
                    sum = sum + response[fire_level[i] * MAX_RESPONSE + k];
                    i = i + 1;
                end
            end
            ant = sum;
            #1;
        end
    end
endmodule
