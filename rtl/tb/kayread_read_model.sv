// Behavioural read path for the sequencer testbench.
`timescale 1ns/1ps

module kayread_read_model #(
    parameter real TRIP_OHMS = 480e3  // typical corner
) (
    input  logic        EN,
    input  logic        PRE_N,
    input  logic        SEL,
    input  logic        SAE,
    input  logic        STB,
    input  logic        BAL_N,
    input  logic [31:0] WL,
    output logic        DOUT
);

    // The sequencer gives 32.5 ns from the end of precharge to STB, and a strobe one clock early
    // leaves 27.5 ns, so the bound is placed halfway. SN and SNR must stay joined for 10 ns after
    // precharge, so that the pair's offset settles on the collectors before the inverters are released.
    localparam real SETTLE_NS = 30.0;
    localparam real JOIN_NS   = 10.0;

    real         resistance [32];   // ohms, set by the testbench
    real         precharge_end;
    real         release_start;     // BAL_N rise
    logic [31:0] word;              // word line at the end of precharge
    logic        path_ok;
    logic        joined;            // BAL_N low at the end of precharge
    logic        latch = 1'bx;

    assign DOUT = latch;

    task automatic set_cell(input int index, input real ohms);
        resistance[index] = ohms;
    endtask

    function automatic logic path_held();
        return EN === 1'b1 && SAE === 1'b1 && SEL === 1'b1 && PRE_N === 1'b1
            && WL === word && !$isunknown(WL) && $onehot(WL);
    endfunction

    // SENSE
    always @(posedge PRE_N) begin
        precharge_end = $realtime;
        word          = WL;
        path_ok       = path_held() === 1'b1;
        joined        = BAL_N === 1'b0;
    end

    always @(posedge BAL_N)
        release_start = $realtime;

    // A break in bias, select or word line spoils the read, and also the latch while it is transparent.
    always @(EN, SAE, SEL, PRE_N, WL)
        if (path_held() !== 1'b1) begin
            path_ok = 1'b0;
            if (STB !== 1'b0)
                latch = 1'bx;
        end

    // LATCH
    always @(posedge STB)
        if (path_ok && joined && BAL_N === 1'b1
                && $realtime - precharge_end >= SETTLE_NS
                && release_start - precharge_end >= JOIN_NS)
            latch = resistance[$clog2(word)] < TRIP_OHMS;
        else
            latch = 1'bx;

endmodule
