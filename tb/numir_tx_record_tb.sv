// ---------------------------------------------------------------------------------------------------------
// numir_tx_record_tb.sv   records of the model for bench model
// ---------------------------------------------------------------------------------------------------------
//
// +bits=PATTERN +vcon=V +out=FILE writes ANT at every 1 ps step; +prbs=N +out=FILE runs TEST = 1 until N pulses
// have fired and writes each slot's bit. CLK, DATA and RST_N are timed as in bench tx: rising edges at 1.04 ns +
// k x 5 ns, DATA 0.2 ns after the edge that starts its edge, reset released at 2 ns, bit 0 fired at 16.04 ns.

`timescale 1ps/1fs

module numir_tx_record_tb;
    localparam int PERIOD_PS = 5000;
    localparam int FIRST_EDGE_PS = 16040;

    logic CLK = 1'b0;
    logic DATA = 1'b0;
    logic TEST = 1'b0;
    logic RST_N;
    real  VCON = 1.1;
    real  ANT;

    string bits, out;
    int    fd, pulses_wanted, pulses, slots;
    real   vcon_arg;

    numir_tx dut (.CLK(CLK), .DATA(DATA), .TEST(TEST), .RST_N(RST_N), .VCON(VCON), .ANT(ANT));

    initial begin
        #1040;
        forever begin
            CLK = 1'b1; #2500;
            CLK = 1'b0; #2500;
        end
    end

    // The flops clear on the edge of RST_N, so reset falls from X after time 0.
    initial begin
        #1 RST_N = 1'b0;
        #1999 RST_N = 1'b1;
    end

    initial begin
        if (!$value$plusargs("out=%s", out)) $fatal(1, "record: +out=FILE is missing");
        if ($value$plusargs("vcon=%f", vcon_arg)) VCON = vcon_arg;
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "record: cannot write %s", out);

        if ($value$plusargs("prbs=%d", pulses_wanted)) begin
            // slot k is fired by the edge at FIRST_EDGE_PS + k x PERIOD_PS
            TEST = 1'b1;
            pulses = 0;
            slots = 0;
            #(FIRST_EDGE_PS - 1);
            while (pulses < pulses_wanted) begin
                #1;
                $fwrite(fd, "%0d\n", dut.dq);
                if (dut.dq === 1'b1) pulses = pulses + 1;
                else if (dut.dq !== 1'b0) $fatal(1, "record: DQ unknown at slot %0d", slots);
                slots = slots + 1;
                #(PERIOD_PS - 1);
            end
            $fclose(fd);
            $display("slots = %0d", slots);
            $finish;
        end

        if (!$value$plusargs("bits=%s", bits)) $fatal(1, "record: +bits= or +prbs= is missing");
        // bit j is launched 0.2 ns after the edge one period before its firing edge
        fork
            begin
                for (int j = 0; j < bits.len(); j++) begin
                    #(FIRST_EDGE_PS - PERIOD_PS + 200 - 40 + j * PERIOD_PS - $time);
                    DATA = (bits[j] == "1");
                end
            end
            // ANT is read half a step after the model's update, so that the sample of time t is the value at t
            begin
                #0.5;
                for (int t = 0; t <= FIRST_EDGE_PS - 40 + (bits.len() - 1) * PERIOD_PS + 4000; t++) begin
                    $fwrite(fd, "%.6e %.9e\n", t * 1.0e-12, ANT);
                    #1;
                end
            end
        join
        $fclose(fd);
        $finish;
    end
endmodule
