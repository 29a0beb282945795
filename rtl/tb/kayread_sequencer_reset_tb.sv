// Reset test of the read sequencer in Icarus.
`timescale 1ns/1ps

module kayread_sequencer_reset_tb;

    localparam real CLOCK_NS = 5.0;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n = 1'b0;     // no edge at time 0, as under d_cosim
    logic        enable;
    logic        read_en;
    logic [4:0]  addr;
    logic        EN, PRE_N, SEL, SAE, STB, BAL_N, valid;
    logic [31:0] WL;

    logic [37:0] outputs;
    logic [37:0] ever_unknown = '0;
    logic        armed = 1'b0;

    kayread_sequencer dut (
        .clk, .rst_n, .enable, .read_en, .addr,
        .EN, .PRE_N, .SEL, .SAE, .STB, .BAL_N, .WL, .valid
    );

    assign outputs = {EN, PRE_N, SEL, SAE, STB, BAL_N, valid, WL};

    always #(CLOCK_NS / 2)
        if (clock_on)
            clk = !clk;

    // SAMPLING
    always #0.25
        if (armed)
            for (int i = 0; i < 38; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    ever_unknown[i] = 1'b1;

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(CLOCK_NS - 2.0);
    endtask

    initial begin
        // RESET WITHOUT A CLOCK
        // The flops have seen no reset edge and stay unknown, so only the direct reset keeps the outputs
        // known until the clock runs.
        armed   = 1'b1;
        enable  = 1'b0;
        read_en = 1'b0;
        addr    = 5'd0;
        #3;
        enable  = 1'b1;
        read_en = 1'b1;
        addr    = 5'd31;
        #3;
        enable  = 1'b0;
        addr    = 5'd5;
        #3;
        enable  = 1'b1;
        read_en = 1'b0;
        addr    = 5'd26;
        #3;

        // RESET WHILE CLOCKING
        clock_on = 1'b1;
        for (int levels = 0; levels < 4; levels++) begin
            enable  = levels[0];
            read_en = levels[1];
            addr    = 9 * levels;
            clocks(3);
        end

        // RELEASE, ENABLE LOW THEN HIGH
        enable  = 1'b0;
        read_en = 1'b0;
        rst_n   = 1'b1;
        clocks(10);
        enable  = 1'b1;
        read_en = 1'b1;
        for (int i = 0; i < 16; i++) begin
            addr = 7 * i;
            clocks(8);
        end

        // RESET AGAIN WITHIN A READ
        #2;
        rst_n = 1'b0;
        clocks(4);
        rst_n = 1'b1;
        clocks(120);

        // RESET WHILE BAL_N IS HIGH
        read_en = 1'b0;
        clocks(10);
        read_en = 1'b1;
        clocks(3);
        read_en = 1'b0;
        #1;
        rst_n = 1'b0;
        clocks(4);
        rst_n = 1'b1;
        clocks(10);

        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
