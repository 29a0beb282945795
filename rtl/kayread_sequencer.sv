// Read sequencer for the Kayread sense amplifier.
`timescale 1ns/1ps

module kayread_sequencer #(
    parameter int WAKE_CLOCKS = 100  // bias wake-up after enable, 470 ns at slow
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        read_en,
    input  logic [4:0]  addr,
    output logic        EN,
    output logic        PRE_N,
    output logic        SEL,
    output logic        SAE,
    output logic        STB,
    output logic        BAL_N,
    output logic [31:0] WL,
    output logic        valid
);

    localparam int WAKE_WIDTH = $clog2(WAKE_CLOCKS + 1);

    logic [WAKE_WIDTH-1:0] wake_count;
    logic                  enabled;
    logic                  busy;
    logic                  sensing;         // pair and decision chain on
    logic [2:0]            phase;           // clock number within a read
    logic                  precharge_rise;
    logic                  select_rise;
    logic [31:0]           word_rise;
    logic                  valid_rise;
    logic                  strobe_rise;
    logic                  precharge_fall;
    logic                  released_fall;   // join ended, STB not yet fallen
    logic                  strobe_fall;

    // READ START
    logic awake;
    logic last_clock;
    logic start;
    logic selecting;

    assign awake      = (wake_count == WAKE_CLOCKS);
    assign last_clock = busy && (phase == 3'd7);
    assign start      = enable && awake && read_en && (!busy || last_clock);
    assign selecting  = busy && (phase <= 3'd6);

    // RISING-EDGE FLOPS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enabled        <= 1'b0;
            wake_count     <= '0;
            sensing        <= 1'b0;
            busy           <= 1'b0;
            phase          <= 3'd0;
            precharge_rise <= 1'b0;
            select_rise    <= 1'b0;
            word_rise      <= '0;
            valid_rise     <= 1'b0;
            strobe_rise    <= 1'b0;
        end else if (!enable) begin
            enabled        <= 1'b0;
            wake_count     <= '0;
            sensing        <= 1'b0;
            busy           <= 1'b0;
            phase          <= 3'd0;
            precharge_rise <= 1'b0;
            select_rise    <= 1'b0;
            word_rise      <= '0;
            valid_rise     <= 1'b0;
            strobe_rise    <= 1'b0;
        end else begin
            enabled <= 1'b1;
            if (!awake)
                wake_count <= wake_count + 1'b1;
            sensing <= awake;

            busy <= start || (busy && !last_clock);
            if (start)
                phase <= 3'd0;
            else if (busy)
                phase <= phase + 3'd1;

            precharge_rise <= start;
            select_rise    <= start || selecting;
            if (start)
                word_rise <= 32'd1 << addr;
            else if (!selecting)
                word_rise <= '0;
            valid_rise  <= busy && (phase == 3'd6);
            strobe_rise <= busy && (phase == 3'd6);
        end
    end

    // FALLING-EDGE FLOPS
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            precharge_fall <= 1'b0;
            released_fall  <= 1'b0;
            strobe_fall    <= 1'b0;
        end else begin
            precharge_fall <= precharge_rise;
            released_fall  <= busy && (phase >= 3'd2 && phase <= 3'd6);
            strobe_fall    <= busy && (phase == 3'd6);
        end
    end

    // OUTPUTS
    // Each two-edge output joins a rising-edge flop and a falling-edge flop
    // whose windows overlap, so only one gate input moves at any clock edge
    // and the output cannot glitch.
    // Reset also forces every output to its idle level directly. Under d_cosim
    // the first reset level reaches Icarus before the flops wait on it, so the
    // flops would otherwise stay unknown until the first clock edge.
    assign EN    = rst_n && enabled;
    assign PRE_N = !rst_n || !precharge_rise || precharge_fall;
    // SEL and WL are held to the end of the read, past the STB fall, so that the latch closes on a
    // path still selected. In back-to-back reads SEL stays high and WL moves on the clock edge.
    assign SEL   = rst_n && select_rise;
    // SAE stays high from the end of the wake-up until enable falls. Switched
    // every read, the pair spent the first 10 ns of each read recharging its
    // common nodes.
    assign SAE   = rst_n && sensing;
    assign WL    = {32{rst_n}} & word_rise;
    // STB is high for the first half of the last clock, 32.5 ns after precharge ends. BAL_N is low, with
    // SN and SNR joined and the inverters held at their thresholds, except from the falling edge in clock 2,
    // 10 ns after precharge ends, to the STB fall. busy takes it low on the rising edge that sees enable
    // low, with the other outputs, instead of half a clock later.
    assign STB   = rst_n && strobe_rise && strobe_fall;
    assign BAL_N = rst_n && busy && released_fall;
    assign valid = rst_n && valid_rise;

endmodule
