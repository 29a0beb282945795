// Self-checking testbench of the read sequencer and the read-path model.
`timescale 1ns/1ps

module kayread_sequencer_tb;

    localparam int  WAKE_CLOCKS = 100;
    localparam real CLOCK_NS    = 5.0;
    localparam real TRIP_OHMS   = 480e3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic        read_en = 1'b0;
    logic [4:0]  addr = '0;
    logic        EN, PRE_N, SEL, SAE, STB, BAL_N, valid, DOUT;
    logic [31:0] WL;

    bit programmed [32];
    int failures = 0;

    kayread_sequencer dut (
        .clk, .rst_n, .enable, .read_en, .addr,
        .EN, .PRE_N, .SEL, .SAE, .STB, .BAL_N, .WL, .valid
    );

    kayread_read_model #(.TRIP_OHMS(TRIP_OHMS)) model (
        .EN, .PRE_N, .SEL, .SAE, .STB, .BAL_N, .WL, .DOUT
    );

    always #(CLOCK_NS / 2) clk = !clk;

    function automatic void fail(string message);
        failures++;
        $display("FAIL %t  %s", $realtime, message);
    endfunction

    function automatic void check_level(string name, logic [31:0] level, logic [31:0] expected, string where);
        if (level !== expected)
            fail($sformatf("%s is %0h, expected %0h (%s)", name, level, expected, where));
    endfunction

    // EXPECTED CYCLE
    // Built from the read cycle itself. A read starts at the rising edge that samples read_en high once
    // the wake-up has run, when no read is in progress or the one in progress is at its last clock.
    int         enabled_clocks = 0;     // rising edges with enable high since it rose
    logic       expect_enabled = 1'b0;
    logic       expect_sensing = 1'b0;
    int         read_clock = -1;        // clock within the read, -1 when idle
    logic [4:0] read_addr;

    task automatic go_idle();
        expect_enabled = 1'b0;
        expect_sensing = 1'b0;
        read_clock     = -1;
        enabled_clocks = 0;
    endtask

    always @(negedge rst_n)
        go_idle();

    always @(posedge clk) begin
        if (!rst_n || !enable)
            go_idle();
        else begin
            expect_enabled = 1'b1;
            expect_sensing = enabled_clocks >= WAKE_CLOCKS;
            if (expect_sensing && read_en && (read_clock < 0 || read_clock == 7)) begin
                read_clock = 0;
                read_addr  = addr;
            end else if (read_clock == 7)
                read_clock = -1;
            else if (read_clock >= 0)
                read_clock++;
            enabled_clocks++;
        end
        #(CLOCK_NS / 4) compare(1'b0);
    end

    always @(negedge clk)
        #(CLOCK_NS / 4) compare(1'b1);

    // COMPARE
    // Outputs are sampled in the middle of each half clock, because several of them move on the falling edge.
    task automatic compare(input bit second_half);
        logic        selected;
        logic        released;
        logic [31:0] word;
        string       where;

        selected = read_clock >= 0;
        released = (read_clock == 2 && second_half) || (read_clock >= 3 && read_clock <= 6)
                   || (read_clock == 7 && !second_half);
        word     = selected ? 32'd1 << read_addr : '0;
        if (read_clock < 0)
            where = "idle";
        else
            where = $sformatf("read of %0d, clock %0d", read_addr, read_clock);
        where = {where, second_half ? ", second half" : ", first half"};

        check_level("EN", EN, expect_enabled, where);
        check_level("SAE", SAE, expect_sensing, where);
        check_level("PRE_N", PRE_N, !(read_clock == 0 && !second_half), where);
        check_level("BAL_N", BAL_N, released, where);
        check_level("valid", valid, read_clock == 7, where);
        check_level("SEL", SEL, selected, where);
        check_level("WL", WL, word, where);
        check_level("STB", STB, read_clock == 7 && !second_half, where);

        if (read_clock == 7 && !second_half)
            check_level("DOUT", DOUT, programmed[read_addr], where);
    endtask

    // BAL_N EDGES
    // The samples above would pass a glitch or an edge off the clock edge, so every BAL_N edge is checked
    // as it comes. It rises only on the falling edge in clock 2, and falls on the falling edge in clock 7
    // or where reset or enable ends the read.
    realtime clock_rise;
    realtime clock_fall;

    always @(posedge clk)
        clock_rise = $realtime;

    always @(negedge clk)
        clock_fall = $realtime;

    always @(posedge BAL_N)
        if (!(read_clock == 2 && $realtime == clock_fall))
            fail("BAL_N rose away from the falling edge in clock 2");

    always @(negedge BAL_N)
        if (!(rst_n === 1'b0 || (read_clock == 7 && $realtime == clock_fall)
                || (enable === 1'b0 && $realtime == clock_rise)))
            fail("BAL_N fell away from the falling edge in clock 7");

    // WAKE-UP MONITOR
    real enable_rise;

    always @(posedge EN)
        enable_rise = $realtime;

    always @(negedge PRE_N)
        if (EN !== 1'b1 || $realtime - enable_rise < WAKE_CLOCKS * CLOCK_NS - 0.01)
            fail("read started before the wake-up ran out");

    // STIMULUS
    // Inputs change 2 ns before a rising edge, the setup time of the synchronous inputs.
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #(CLOCK_NS - 2.0);
    endtask

    task automatic set_cell(input int index, input real ohms);
        programmed[index] = ohms < TRIP_OHMS;
        model.set_cell(index, ohms);
    endtask

    task automatic single_read(input int address);
        addr    = address;
        read_en = 1'b1;
        clocks(1);
        addr    = ~address;
        read_en = 1'b0;
        clocks(9);
    endtask

    task automatic check_idle(string where);
        check_level("EN", EN, 1'b0, where);
        check_level("PRE_N", PRE_N, 1'b1, where);
        check_level("SEL", SEL, 1'b0, where);
        check_level("SAE", SAE, 1'b0, where);
        check_level("STB", STB, 1'b0, where);
        check_level("BAL_N", BAL_N, 1'b0, where);
        check_level("WL", WL, '0, where);
        check_level("valid", valid, 1'b0, where);
    endtask

    // Reads are requested through the wake-up, so the first one must wait for its end.
    task automatic wake_and_read(input int address);
        enable  = 1'b1;
        read_en = 1'b1;
        addr    = address;
        clocks(WAKE_CLOCKS + 12);
        read_en = 1'b0;
        clocks(10);
    endtask

    task automatic drop_enable(input int at_clock);
        addr    = 5'd20;
        read_en = 1'b1;
        clocks(1);
        read_en = 1'b0;
        clocks(at_clock - 1);
        enable = 1'b0;
        clocks(4);
        wake_and_read(21);
    endtask

    // Reset is asserted away from any clock edge, since it is asynchronous.
    task automatic reset_during_read(input real at_ns);
        addr    = 5'd30;
        read_en = 1'b1;
        clocks(1);
        read_en = 1'b0;
        #(at_ns - CLOCK_NS + 2.0);
        rst_n = 1'b0;
        #0.2;
        check_idle("just after reset");
        clocks(3);
        check_idle("reset held");
        rst_n = 1'b1;
        read_en = 1'b1;
        addr = 5'd29;
        clocks(WAKE_CLOCKS + 12);
        read_en = 1'b0;
        clocks(10);
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 10);

        // RESET AND WAKE-UP
        for (int i = 0; i < 32; i++)
            set_cell(i, i % 3 == 0 ? 120e3 : 2e6);
        clocks(3);
        rst_n = 1'b1;
        clocks(5);
        wake_and_read(6);

        // EVERY ADDRESS IN BOTH STATES
        for (int i = 0; i < 32; i++)
            set_cell(i, 50e3 + 150e3 * i / 31);
        for (int i = 0; i < 32; i++)
            single_read(i);
        for (int i = 0; i < 32; i++)
            set_cell(i, 1e6 + 0.3e6 * i);
        for (int i = 0; i < 32; i++)
            single_read(i);

        // BACK-TO-BACK AT 25 MHZ
        for (int i = 0; i < 32; i++)
            set_cell(i, (32'hA5C3_96E1 >> i) & 1 ? 50e3 + 5e3 * i : 1e6 + 0.25e6 * i);
        read_en = 1'b1;
        for (int i = 0; i < 32; i++) begin
            addr = (13 * i + 7) % 32;
            clocks(8);
        end
        read_en = 1'b0;
        clocks(10);

        // READ_EN DROPPED AND RAISED WITHIN A READ
        addr    = 5'd3;
        read_en = 1'b1;
        clocks(2);
        read_en = 1'b0;
        addr    = 5'd9;
        clocks(3);
        read_en = 1'b1;
        addr    = 5'd12;
        clocks(3);
        addr    = 5'd17;
        clocks(3);
        read_en = 1'b0;
        clocks(9);

        // A request that ends before the read boundary starts nothing
        addr    = 5'd24;
        read_en = 1'b1;
        clocks(1);
        read_en = 1'b0;
        clocks(2);
        read_en = 1'b1;
        addr    = 5'd25;
        clocks(2);
        read_en = 1'b0;
        clocks(10);

        // An idle request starts on the next clock
        addr    = 5'd31;
        read_en = 1'b1;
        clocks(1);
        read_en = 1'b0;
        clocks(11);
        single_read(0);

        // ENABLE DROPPED DURING A READ
        drop_enable(3);
        drop_enable(6);
        drop_enable(7);

        // RESET DURING A READ
        reset_during_read(21.0);
        reset_during_read(33.5);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
