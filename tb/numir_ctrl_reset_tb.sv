// ---------------------------------------------------------------------------------------------------------
// numir_ctrl_reset_tb.sv   reset test of numir_ctrl, RTL or gate level
// ---------------------------------------------------------------------------------------------------------
`timescale 1ps/1fs

module numir_ctrl_reset_tb;
    localparam real    half           = 2500.0;
    localparam integer cases          = 8;
    localparam integer release_cycles = 2;
    localparam integer seed_bits      = 10;

    // Case i: DATA = i[0], TEST = i[1], CLK stopped at i[2]
    logic [cases - 1:0] clk, data, test, rst_n;
    wire  [cases - 1:0] dq;

    integer unknown = 0, wrong = 0, samples = 0, finished = 0;

    for (genvar i = 0; i < cases; i++) begin : run
        numir_ctrl dut (.clk(clk[i]), .data(data[i]), .test(test[i]), .rst_n(rst_n[i]), .dq(dq[i]));
        initial run_case(i);
    end

    // DQ samples
    task automatic sample(input integer i, input logic zero, input string phase);
        samples = samples + 1;
        if ($isunknown(dq[i])) begin
            unknown = unknown + 1;
            $display("# case %0d, %s, %0.0f ps: DQ is %b", i, phase, $realtime, dq[i]);
        end else if (zero && dq[i] !== 1'b0) begin
            wrong = wrong + 1;
            $display("# case %0d, %s, %0.0f ps: DQ is 1", i, phase, $realtime);
        end
    endtask

    task automatic hold_samples(input integer i, input real span, input logic zero, input string phase);
        repeat (4) begin
            #(span / 4.0);
            sample(i, zero, phase);
        end
    endtask

    // Whole cycles from the stopped level, sampled on both halves
    task automatic cycles(input integer i, input integer count, input logic zero, input string phase);
        repeat (count) begin
            clk[i] = ~clk[i];
            hold_samples(i, half, zero, phase);
            clk[i] = ~clk[i];
            hold_samples(i, half, zero, phase);
        end
    endtask

    // Reset with the clock stopped, then the clock restarted
    task automatic reset_case(input integer i, input string phase);
        integer window;
        window = release_cycles + (test[i] ? seed_bits : 0);
        rst_n[i] = 1'b0;
        #1;
        sample(i, 1'b1, {phase, ", in reset"});
        hold_samples(i, 20000.0, 1'b1, {phase, ", in reset"});
        rst_n[i] = 1'b1;
        #1;
        sample(i, 1'b1, {phase, ", released"});
        hold_samples(i, 20000.0, 1'b1, {phase, ", released"});
        cycles(i, window, 1'b1, {phase, ", synchroniser and seed"});
        cycles(i, 5, 1'b0, {phase, ", running"});
    endtask

    task automatic run_case(input integer i);
        clk[i] = i[2];
        data[i] = i[0];
        test[i] = i[1];

        // Power-up: every register unknown
        #1000;
        reset_case(i, "power-up");

        // PRBS run, then a reset with the register off its seed
        test[i] = 1'b1;
        cycles(i, 40 + 13 * i, 1'b0, "PRBS run");
        data[i] = i[0];
        test[i] = i[1];
        #2000;
        reset_case(i, "after PRBS");

        finished = finished + 1;
    endtask

    initial begin
        wait (finished == cases);
        $display("# cases %0d, DQ samples %0d, unknown %0d, wrong value %0d", cases, samples, unknown, wrong);
        $display("unknown_outputs = %0d", unknown);
        $display("reset_failures = %0d", wrong);
        $finish;
    end
endmodule
