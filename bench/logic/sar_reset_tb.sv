// =============================================================================
// sar_reset_tb.sv -- unknown SAR outputs under and after reset
// =============================================================================
`timescale 1ns / 1ps

module sar_reset_tb;

    logic       sar_clk;
    logic       rst_n;
    logic       cal_en;
    logic       cmp;
    logic [5:0] trim;
    logic       cal;
    logic       zero_en;
    logic       cal_busy;
    logic       cal_done;

    sar dut (.*);

    wire [9:0] outputs = {trim, cal, zero_en, cal_busy, cal_done};

    int held;
    int released;

    function automatic int unknown_bits(logic [9:0] bits);
        int count = 0;
        for (int index = 0; index < 10; index++)
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic show(string when);
        $display("%-16s trim %b  cal %b  zero_en %b  cal_busy %b  cal_done %b",
                 when, trim, cal, zero_en, cal_busy, cal_done);
    endtask

    initial begin
        // Inputs known, clock held low
        sar_clk = 1'b0;
        cal_en  = 1'b0;
        cmp     = 1'b0;

        // rst_n falls from X only once the registers wait on its edge, as a
        // power-on reset does, because a level present at time zero raises no
        // event in the simulator.
        #10;
        rst_n = 1'b0;

        // Reset held
        #1000;
        held = unknown_bits(outputs);
        show("reset held");

        // Reset released, no clock edge
        rst_n = 1'b1;
        #1000;
        released = unknown_bits(outputs);
        show("reset released");

        $display("unknown_outputs = %0d", held > released ? held : released);
        $finish;
    end

endmodule
