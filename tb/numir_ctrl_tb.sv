// ---------------------------------------------------------------------------------------------------------
// numir_ctrl_tb.sv   self-checking testbench of numir_ctrl around numir_tx
// ---------------------------------------------------------------------------------------------------------
`timescale 1ps/1fs

module numir_ctrl_tb;
    localparam real    period         = 5000.0;
    localparam real    launch         = 200.0;
    localparam real    threshold      = 0.025;
    localparam real    onset_latest   = 2500.0;
    localparam real    dq_guard       = 1000.0;
    localparam real    reset_assert   = 3200.0;
    localparam real    reset_release  = 1400.0;
    localparam real    vcon_high      = 1.1;
    localparam real    vcon_low       = 0.2;
    localparam integer release_cycles = 2;
    localparam integer prbs_period    = 1023;
    localparam integer max_slots      = 4096;

    logic CLK = 1'b0;
    logic DATA = 1'b0;
    logic TEST = 1'b0;
    logic RST_N;
    real  VCON = vcon_high;
    real  ANT;

    numir_tx dut (.CLK(CLK), .DATA(DATA), .TEST(TEST), .RST_N(RST_N), .VCON(VCON), .ANT(ANT));

    // Clock
    initial forever #(period / 2.0) CLK = ~CLK;

    // Slot records
    integer want [0:max_slots - 1];
    integer got [0:max_slots - 1];
    integer segment [0:max_slots - 1];
    logic   seeded [0:max_slots - 1];
    real    slot_vcon [0:max_slots - 1];

    integer slot = -1;
    integer hold_until = -1;
    integer seed_start = -1;
    integer segment_count = 0;
    logic   in_prbs = 1'b0;
    integer random_state = 32'h1d0f_5a3b;

    integer missing = 0, extra = 0, misplaced = 0;
    integer recurrence_errors = 0, period_errors = 0;
    integer dq_races = 0, dq_unknown = 0, reset_errors = 0;
    integer judged = 0, ones = 0, prbs_bits = 0;

    real last_rise = 0.0;
    real peak = 0.0;
    real onset = -1.0;
    real least_peak_high = 1.0e9, least_peak_low = 1.0e9;
    real earliest_onset = 1.0e9, latest_onset = -1.0e9;

    // Pulse detection on ANT
    always @(ANT) if (slot >= 0) begin
        real magnitude;
        magnitude = (ANT < 0.0) ? -ANT : ANT;
        if (magnitude > peak) peak = magnitude;
        if (magnitude > threshold && onset < 0.0) onset = $realtime - last_rise;
    end

    // Slot judgement
    task automatic judge(input integer k);
        logic detected;
        detected = peak > threshold;
        got[k] = detected;
        if (want[k] >= 0) judged = judged + 1;
        if (want[k] == 1 && slot_vcon[k] > 0.65 && peak < least_peak_high) least_peak_high = peak;
        if (want[k] == 1 && slot_vcon[k] <= 0.65 && peak < least_peak_low) least_peak_low = peak;
        if (detected) begin
            ones = ones + 1;
            if (onset < earliest_onset) earliest_onset = onset;
            if (onset > latest_onset) latest_onset = onset;
        end
        if (want[k] == 0 && detected) begin
            extra = extra + 1;
            $display("# slot %0d: extra pulse, peak %0.4f V at %0.0f ps", k, peak, onset);
        end else if (want[k] == 1 && !detected) begin
            missing = missing + 1;
            $display("# slot %0d: missing pulse, peak %0.4f V", k, peak);
        end else if (want[k] >= 1 && detected && onset > onset_latest) begin
            misplaced = misplaced + 1;
            $display("# slot %0d: misplaced pulse, crossing %0.0f ps after the edge", k, onset);
        end
    endtask

    always @(posedge CLK) begin
        if (slot >= 0) judge(slot);
        slot = slot + 1;
        last_rise = $realtime;
        peak = 0.0;
        onset = -1.0;
        if (slot < max_slots) slot_vcon[slot] = VCON;
    end

    // DQ timing against the firing edges
    always @(dut.ctrl.dq) if (slot >= 0) begin
        real since;
        since = $realtime - last_rise;
        if ($isunknown(dut.ctrl.dq)) begin
            dq_unknown = dq_unknown + 1;
            $display("# %0.0f ps: DQ unknown", $realtime);
        end
        if (since < dq_guard || period - since < dq_guard) begin
            dq_races = dq_races + 1;
            $display("# %0.0f ps: DQ moved %0.0f ps after a rising edge", $realtime, since);
        end
    end

    // Stimulus
    function automatic integer next_random();
        random_state = random_state * 1103515245 + 12345;
        return (random_state >>> 16) & 1;
    endfunction

    task automatic expect_slot(input integer k, input integer value, input integer stream);
        if (k >= max_slots) $fatal(1, "slot %0d beyond the record", k);
        if (k <= hold_until) begin
            want[k] = 0;
            segment[k] = 0;
        end else begin
            want[k] = value;
            segment[k] = stream;
        end
    endtask

    task automatic send_bit(input logic bit_value);
        @(posedge CLK);
        #(launch);
        DATA = bit_value;
        TEST = 1'b0;
        in_prbs = 1'b0;
        expect_slot(slot + 1, bit_value, 0);
    endtask

    task automatic send_pattern(input string pattern, input integer repeats);
        repeat (repeats)
            for (int i = 0; i < pattern.len(); i++) send_bit(pattern[i] == "1");
    endtask

    task automatic send_random(input integer count);
        repeat (count) send_bit(next_random());
    endtask

    task automatic send_prbs(input integer count);
        repeat (count) begin
            integer k;
            @(posedge CLK);
            #(launch);
            TEST = 1'b1;
            if (!in_prbs) begin
                segment_count = segment_count + 1;
                seed_start = -1;
                in_prbs = 1'b1;
            end
            k = slot + 1;
            if (seed_start >= 0 && k >= seed_start) expect_slot(k, seeded[k - seed_start], segment_count);
            else                                     expect_slot(k, 2, segment_count);
        end
    endtask

    // Reset between edges, released ahead of a falling edge
    task automatic pulse_reset(input integer cycles);
        integer first;
        @(posedge CLK);
        #(reset_assert);
        first = slot + 1;
        RST_N = 1'b0;
        #10;
        if (dut.ctrl.dq !== 1'b0) begin
            reset_errors = reset_errors + 1;
            $display("# %0.0f ps: DQ is %b in reset", $realtime, dut.ctrl.dq);
        end
        repeat (cycles) @(posedge CLK);
        #(reset_release);
        RST_N = 1'b1;
        hold_until = slot + release_cycles;
        for (int k = first; k <= hold_until; k++) expect_slot(k, 0, 0);
        if (in_prbs) begin
            segment_count = segment_count + 1;
            seed_start = hold_until + 1;
        end
    endtask

    task automatic data_patterns(input real level);
        VCON = level;
        send_pattern("0", 12);
        send_pattern("1", 12);
        send_pattern("10", 8);
        send_pattern("00001", 4);
        send_pattern("11110", 4);
        send_random(24);
    endtask

    // Stream checks of the PRBS segments
    task automatic check_streams();
        integer bits [0:max_slots - 1];
        for (int s = 1; s <= segment_count; s++) begin
            integer n, found;
            n = 0;
            for (int k = 0; k < max_slots; k++)
                if (segment[k] == s && k < slot) begin
                    bits[n] = got[k];
                    n = n + 1;
                end
            prbs_bits = prbs_bits + n;
            for (int i = 10; i < n; i++)
                if (bits[i] != !(bits[i - 7] ^ bits[i - 10])) begin
                    recurrence_errors = recurrence_errors + 1;
                    if (recurrence_errors <= 10) $display("# segment %0d bit %0d breaks the recurrence", s, i);
                end
            if (n >= prbs_period + 10) begin
                found = 0;
                for (int p = 1; p <= prbs_period && found == 0; p++) begin
                    logic repeats;
                    repeats = 1'b1;
                    for (int i = 0; i + p < n && repeats; i++) if (bits[i] != bits[i + p]) repeats = 1'b0;
                    if (repeats) found = p;
                end
                $display("# segment %0d: %0d bits, period %0d", s, n, found);
                if (found != prbs_period) period_errors = period_errors + 1;
            end else begin
                $display("# segment %0d: %0d bits", s, n);
            end
        end
    endtask

    // Run
    initial begin
        integer failures;

        // PRBS after a reset: x^10 + x^7 + 1 in XNOR form from the all-zero seed
        for (int i = 0; i < max_slots; i++) begin
            seeded[i] = (i < 10) ? 1'b0 : !(seeded[i - 7] ^ seeded[i - 10]);
            want[i] = 0;
            got[i] = 0;
            segment[i] = 0;
        end

        // Power-up reset
        #100 RST_N = 1'b0;
        repeat (3) @(posedge CLK);
        #(reset_release) RST_N = 1'b1;
        hold_until = slot + release_cycles;

        data_patterns(vcon_high);
        data_patterns(vcon_low);

        // Reset under DATA = 1
        send_pattern("1", 4);
        pulse_reset(3);
        send_pattern("1", 6);
        send_pattern("0", 4);

        // PRBS free-running, then restarted by a reset
        VCON = vcon_high;
        send_prbs(300);
        pulse_reset(3);
        send_prbs(1100);

        send_pattern("0", 3);
        repeat (2) @(posedge CLK);

        check_streams();
        failures = missing + extra + misplaced + recurrence_errors + period_errors + dq_races + dq_unknown
                 + reset_errors;
        $display("# slots judged %0d, pulses %0d, PRBS bits %0d", judged, ones, prbs_bits);
        $display("# least peak %0.4f V at VCON %0.1f V, %0.4f V at %0.1f V", least_peak_high, vcon_high,
                 least_peak_low, vcon_low);
        $display("# threshold crossing %0.0f to %0.0f ps after the edge", earliest_onset, latest_onset);
        $display("# missing %0d, extra %0d, misplaced %0d, recurrence %0d, period %0d", missing, extra, misplaced,
                 recurrence_errors, period_errors);
        $display("# DQ races %0d, DQ unknown %0d, reset %0d", dq_races, dq_unknown, reset_errors);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
