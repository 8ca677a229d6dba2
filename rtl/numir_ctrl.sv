// ---------------------------------------------------------------------------------------------------------
// numir_ctrl.sv   data retiming and PRBS10 test pattern
// ---------------------------------------------------------------------------------------------------------
//
// DQ is taken on the falling CLK edge, so it moves 2.5 ns away from the rising edges that fire the impulse.

module numir_ctrl (
    input  logic clk,    // CLK, 200 MHz
    input  logic data,   // DATA from the SoC
    input  logic test,   // 1: PRBS10 test pattern
    input  logic rst_n,  // low-active reset
    output logic dq      // to numir_impgen
);
    // Reset release synchroniser: both flops clear at once, release after two falling edges.
    logic [1:0] rst_sync;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    wire rst_n_int = rst_sync[1];

    // PRBS10, Fibonacci form with XNOR feedback: the all-zero reset state is part of the 1023-state cycle and the
    // all-one state is the one lock-up state, which reset never gives.
    logic [9:0] prbs;
    always_ff @(negedge clk or negedge rst_n_int)
        if (!rst_n_int) prbs <= 10'd0;
        else            prbs <= {prbs[8:0], ~(prbs[9] ^ prbs[6])};

    always_ff @(negedge clk or negedge rst_n_int)
        if (!rst_n_int) dq <= 1'b0;
        else            dq <= test ? prbs[9] : data;
endmodule
