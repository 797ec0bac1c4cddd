`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD_NS = 10.0;
    localparam real LAUNCH_NS = 0.3;
    localparam real LEVEL_NS = 0.2;
    localparam real HELD_NS = 1.0;
    localparam real SETTLE_NS = 4.0;
    localparam real SUPPLY_V = 1.8;

    // SEQUENCER LEVELS
    // Each code reads hdr_weak_n hdr_n clamp ready guard, in the order of benches/sequencer_block.sp.
    localparam logic [4:0] ASLEEP = 5'b11100;
    localparam logic [4:0] CHARGING = 5'b01100;
    localparam logic [4:0] CLAMPED = 5'b00100;
    localparam logic [4:0] REQUESTED = 5'b00001;
    localparam logic [4:0] AWAKE = 5'b00011;

    localparam int WEAK_BIT = 4;
    localparam int STRONG_BIT = 3;
    localparam int READY_BIT = 1;
    localparam int GUARD_BIT = 0;

    logic        CLK = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  WA = '0;
    logic [15:0] WD = '0;
    logic        RE = 1'b0;
    logic [3:0]  RA = '0;
    logic [15:0] RD;
    logic        PD = 1'b0;
    logic        RST_N;
    logic        READY;
    real         VDD = SUPPLY_V;
    real         VDDAO = SUPPLY_V;
    real         VSS = 0.0;
    real         I_VDD_UA;
    real         I_VDDAO_UA;

    logic [15:0] reference [0:15];
    logic [15:0] expected_rd = '0;
    logic [15:0] kept;
    real         expected_energy_pj = 0.0;
    real         active_ua = 0.0;
    real         weak_on_ns = 0.0;
    real         bit_change_ns [0:15];
    logic [15:0] last_rd = '0;
    int          failures = 0;

    abalone_file dut (
        .CLK        (CLK),
        .WE         (WE),
        .WA         (WA),
        .WD         (WD),
        .RE         (RE),
        .RA         (RA),
        .RD         (RD),
        .PD         (PD),
        .RST_N      (RST_N),
        .READY      (READY),
        .VDD        (VDD),
        .VDDAO      (VDDAO),
        .VSS        (VSS),
        .I_VDD_UA   (I_VDD_UA),
        .I_VDDAO_UA (I_VDDAO_UA)
    );

    // CLOCK
    initial begin
        #(PERIOD_NS / 2);
        forever begin
            CLK = 1'b1;
            #(PERIOD_NS / 2);
            CLK = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // RD AND RAIL WATCH
    initial
        for (int bit_index = 0; bit_index < 16; bit_index++)
            bit_change_ns[bit_index] = 0.0;

    always @(RD) begin
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (RD[bit_index] !== last_rd[bit_index])
                bit_change_ns[bit_index] = $realtime;
        last_rd = RD;
    end

    always @(negedge dut.power_sequencer.hdr_weak_n)
        weak_on_ns = $realtime;

    // CHECKS
    task automatic fail(input string message);
        failures++;
        $display("fail at %0.1f ns: %s", $realtime, message);
    endtask

    function automatic logic [4:0] sequencer_levels();
        return {dut.power_sequencer.hdr_weak_n, dut.power_sequencer.hdr_n, dut.power_sequencer.clamp,
                dut.power_sequencer.ready, dut.power_sequencer.guard};
    endfunction

    // Each wrong output counts once, as in the transistor bench.
    task automatic check_levels(input string where, input logic [4:0] expected);
        string names [5] = '{"guard", "ready", "clamp", "hdr_n", "hdr_weak_n"};
        logic [4:0] found;
        real charged_v;
        found = sequencer_levels();
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (found[bit_index] !== expected[bit_index])
                fail($sformatf("%s: %s %b, expected %b", where, names[bit_index], found[bit_index], expected[bit_index]));
        if (READY !== dut.power_sequencer.ready)
            fail($sformatf("%s: READY %b differs from the sequencer's ready", where, READY));
        if (expected[WEAK_BIT] && dut.power_sequencer.sequencer_clock !== 1'b1)
            fail($sformatf("%s: the gated clock is %b while asleep", where, dut.power_sequencer.sequencer_clock));
        if (!expected[GUARD_BIT] && RD !== '0)
            fail($sformatf("%s: RD %h while GUARD is low", where, RD));

        // VDDP sits at VDD with the strong bank on and at 0 V with both banks off. Under the weak bank alone it
        // follows its charging curve from 0 V, and may lag it by 0.07 V, since the model steps it every 0.1 ns.
        charged_v = SUPPLY_V * (1.0 - $exp(-($realtime - weak_on_ns) / dut.PERIPHERY_CHARGE_NS));
        if (!expected[STRONG_BIT] && dut.VDDP != SUPPLY_V)
            fail($sformatf("%s: VDDP %.3f V with the strong headers on", where, dut.VDDP));
        if (expected[STRONG_BIT] && expected[WEAK_BIT] && dut.VDDP != 0.0)
            fail($sformatf("%s: VDDP %.3f V with the headers off", where, dut.VDDP));
        if (expected[STRONG_BIT] && !expected[WEAK_BIT] && (dut.VDDP < charged_v - 0.07 || dut.VDDP > charged_v + 0.001))
            fail($sformatf("%s: VDDP %.3f V under the weak headers, expected %.3f V", where, dut.VDDP, charged_v));
    endtask

    // The headers leak only while both banks are off.
    task automatic check_currents(input string where, input logic [4:0] expected);
        real expected_ua;
        expected_ua = active_ua + (expected[WEAK_BIT] && expected[STRONG_BIT] ? 1.0e-3 * dut.HEADER_LEAKAGE_NA : 0.0);
        if (I_VDD_UA != I_VDD_UA || I_VDD_UA < expected_ua - 1.0e-6 || I_VDD_UA > expected_ua + 1.0e-6)
            fail($sformatf("%s: I_VDD_UA %.6f, expected %.6f", where, I_VDD_UA, expected_ua));
        if (I_VDDAO_UA != 1.0e-3 * dut.ARRAY_LEAKAGE_NA)
            fail($sformatf("%s: I_VDDAO_UA %.6f, expected %.6f", where, I_VDDAO_UA, 1.0e-3 * dut.ARRAY_LEAKAGE_NA));
    endtask

    // Bits that change move at their stage sum after the sampling rise, and the others stay put.
    task automatic check_read(input real edge_ns, input logic [15:0] held, input logic [15:0] settled);
        real delay_ns;
        #(edge_ns + HELD_NS - $realtime);
        if (RD !== held)
            fail($sformatf("RD %h at %.1f ns after the rise, expected %h held", RD, HELD_NS, held));
        #(edge_ns + SETTLE_NS - $realtime);
        if (RD !== settled)
            fail($sformatf("RD %h at %.1f ns after the rise, expected %h", RD, SETTLE_NS, settled));
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            delay_ns = bit_change_ns[bit_index] - edge_ns;
            if (held[bit_index] !== settled[bit_index]) begin
                if (settled[bit_index] && (delay_ns < dut.ACCESS_ONE_NS - 0.001 || delay_ns > dut.ACCESS_ONE_NS + 0.001))
                    fail($sformatf("RD[%0d] rose %.3f ns after the rise, expected %.3f ns", bit_index, delay_ns, dut.ACCESS_ONE_NS));
                if (!settled[bit_index] && (delay_ns < dut.ACCESS_ZERO_NS - 0.001 || delay_ns > dut.ACCESS_ZERO_NS + 0.001))
                    fail($sformatf("RD[%0d] fell %.3f ns after the rise, expected %.3f ns", bit_index, delay_ns, dut.ACCESS_ZERO_NS));
            end
            else if (delay_ns > LEVEL_NS)
                fail($sformatf("RD[%0d] moved %.3f ns after the rise without a change of data", bit_index, delay_ns));
        end
    endtask

    // CYCLE
    // Called at the launch point, just after a rise, with the inputs for the next rise set. The codes are the
    // sequencer's levels after this launch, after the CLK fall, and after the rise that samples the inputs.
    task automatic cycle(input logic [4:0] launch, input logic [4:0] low, input logic [4:0] rise);
        logic        accepted;
        logic [15:0] held;
        real         edge_ns;

        #(LEVEL_NS);
        check_levels("after the launch", launch);
        check_currents("after the launch", launch);
        @(negedge CLK);
        #(LEVEL_NS);
        check_levels("after the fall", low);
        check_currents("after the fall", low);

        // The current at a rise is that of the cycle it ends, its accesses and its clocks while the strong headers were on.
        @(posedge CLK);
        edge_ns = $realtime;
        active_ua = 1.0e3 * (expected_energy_pj + (low[STRONG_BIT] ? 0.0 : dut.CLOCK_ENERGY_PJ)) / (PERIOD_NS * SUPPLY_V);
        #(LEVEL_NS);
        check_levels("after the rise", rise);
        check_currents("after the rise", rise);

        // Accesses are qualified by READY before the rise, and a falling GUARD clears the output latch.
        accepted = low[READY_BIT];
        held = rise[GUARD_BIT] ? expected_rd : '0;
        expected_rd = held;
        expected_energy_pj = 0.0;
        if (accepted && RE) begin
            expected_rd = reference[RA];
            expected_energy_pj += dut.READ_ENERGY_PJ;
        end
        if (accepted && WE) begin
            reference[WA] = WD;
            expected_energy_pj += dut.WRITE_ENERGY_PJ;
        end
        fork
            check_read(edge_ns, held, expected_rd);
        join_none

        #(LAUNCH_NS - LEVEL_NS);
        WE = 1'b0;
        RE = 1'b0;
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        WE = 1'b1;
        WA = address;
        WD = data;
    endtask

    task automatic read(input logic [3:0] address);
        RE = 1'b1;
        RA = address;
    endtask

    function automatic logic [15:0] pattern(input int word);
        return {4{word[3:0]}} ^ (word[0] ? 16'hFFFF : 16'h0000) ^ 16'h5AC3;
    endfunction

    // SEQUENCE
    // RST_N starts unknown and falls before the first rise, so the reset is an edge the sequencer sees.
    initial begin
        #(LAUNCH_NS);
        RST_N = 1'b0;
        @(posedge CLK);
        #(LAUNCH_NS);

        // RESET
        write(4'd0, 16'h1234);
        read(4'd0);
        cycle(ASLEEP, ASLEEP, ASLEEP);
        write(4'd1, 16'h4321);
        read(4'd1);
        cycle(ASLEEP, ASLEEP, ASLEEP);

        // RELEASE FROM RESET
        // With PD low the release of RST_N is a wake-up, and the weak headers turn on at once.
        RST_N = 1'b1;
        write(4'd2, 16'hDEAD);
        read(4'd2);
        cycle(CHARGING, CHARGING, CLAMPED);
        write(4'd0, 16'h0F0F);
        cycle(CLAMPED, AWAKE, AWAKE);
        write(4'd1, 16'hF0F0);
        read(4'd0);
        cycle(AWAKE, AWAKE, AWAKE);

        // EVERY WORD
        for (int word = 0; word < 16; word++) begin
            write(word[3:0], pattern(word));
            cycle(AWAKE, AWAKE, AWAKE);
        end
        for (int word = 0; word < 16; word++) begin
            read(word[3:0]);
            cycle(AWAKE, AWAKE, AWAKE);
        end
        for (int word = 15; word >= 0; word--) begin
            write(word[3:0], ~pattern(word));
            read(word[3:0]);
            cycle(AWAKE, AWAKE, AWAKE);
        end
        for (int word = 0; word < 16; word++) begin
            read(word[3:0]);
            write(4'(word + 1), pattern(word + 1));
            cycle(AWAKE, AWAKE, AWAKE);
        end
        write(4'd0, 16'hFFFF);
        read(4'd0);
        cycle(AWAKE, AWAKE, AWAKE);
        write(4'd15, 16'h0000);
        read(4'd0);
        cycle(AWAKE, AWAKE, AWAKE);
        read(4'd15);
        cycle(AWAKE, AWAKE, AWAKE);
        read(4'd0);
        cycle(AWAKE, AWAKE, AWAKE);

        // READ-FIRST ON ONE WORD
        write(4'd5, 16'hA5A5);
        cycle(AWAKE, AWAKE, AWAKE);
        write(4'd5, 16'h5A5A);
        read(4'd5);
        cycle(AWAKE, AWAKE, AWAKE);
        read(4'd5);
        cycle(AWAKE, AWAKE, AWAKE);

        // IDLE CYCLES HOLD RD
        read(4'd9);
        cycle(AWAKE, AWAKE, AWAKE);
        for (int word = 0; word < 3; word++) begin
            RA = word[3:0];
            write(4'd10, 16'h00FF ^ word[15:0]);
            cycle(AWAKE, AWAKE, AWAKE);
        end
        cycle(AWAKE, AWAKE, AWAKE);

        // ACCESSES SAMPLED WITH PD
        PD = 1'b1;
        write(4'd3, 16'hC0DE);
        read(4'd7);
        cycle(AWAKE, AWAKE, REQUESTED);
        write(4'd4, 16'hBAD0);
        read(4'd3);
        cycle(REQUESTED, REQUESTED, CLAMPED);
        write(4'd8, 16'hBAD1);
        read(4'd3);
        cycle(CLAMPED, CLAMPED, ASLEEP);

        // ACCESSES WHILE ASLEEP
        for (int word = 0; word < 3; word++) begin
            write(word[3:0], 16'hBAD2);
            read(4'd3);
            cycle(ASLEEP, ASLEEP, ASLEEP);
        end

        // RELEASE FROM PD
        // Edge 0 turns the strong headers on, and the first access is sampled at edge 1.
        PD = 1'b0;
        write(4'd8, 16'hBAD3);
        read(4'd3);
        cycle(CHARGING, CHARGING, CLAMPED);
        write(4'd12, 16'h1357);
        read(4'd3);
        cycle(CLAMPED, AWAKE, AWAKE);
        read(4'd8);
        cycle(AWAKE, AWAKE, AWAKE);
        read(4'd4);
        cycle(AWAKE, AWAKE, AWAKE);
        read(4'd12);
        cycle(AWAKE, AWAKE, AWAKE);
        read(4'd0);
        cycle(AWAKE, AWAKE, AWAKE);

        // ONE-CYCLE PD PULSE
        // READY drops for one cycle, and GUARD and the headers never move.
        PD = 1'b1;
        write(4'd2, 16'h2468);
        read(4'd1);
        cycle(AWAKE, AWAKE, REQUESTED);
        PD = 1'b0;
        write(4'd14, 16'hBAD4);
        read(4'd2);
        cycle(REQUESTED, REQUESTED, AWAKE);
        write(4'd6, 16'h9BDF);
        read(4'd2);
        cycle(AWAKE, AWAKE, AWAKE);
        read(4'd6);
        cycle(AWAKE, AWAKE, AWAKE);
        read(4'd14);
        cycle(AWAKE, AWAKE, AWAKE);

        // TWO-CYCLE PD PULSE
        // The clamps close for two cycles and open at the fall after PD is sampled low, with the headers on.
        PD = 1'b1;
        write(4'd11, 16'h7531);
        read(4'd10);
        cycle(AWAKE, AWAKE, REQUESTED);
        write(4'd11, 16'hBAD5);
        read(4'd11);
        cycle(REQUESTED, REQUESTED, CLAMPED);
        PD = 1'b0;
        write(4'd11, 16'hBAD6);
        read(4'd10);
        cycle(CLAMPED, CLAMPED, CLAMPED);
        read(4'd11);
        cycle(CLAMPED, AWAKE, AWAKE);
        read(4'd10);
        cycle(AWAKE, AWAKE, AWAKE);

        // RESET WHILE AWAKE
        // RST_N falls late in the high phase, after the read has settled and before the write phase. GUARD closes
        // the rows, so the write sampled at that rise is lost, and the array keeps its data.
        kept = reference[13];
        write(4'd13, 16'hBAD7);
        read(4'd13);
        cycle(AWAKE, AWAKE, AWAKE);
        reference[13] = kept;
        #(SETTLE_NS + LEVEL_NS - LAUNCH_NS);
        RST_N = 1'b0;
        PD = 1'b1;
        write(4'd13, 16'hBAD8);
        read(4'd12);
        cycle(ASLEEP, ASLEEP, ASLEEP);
        RST_N = 1'b1;
        cycle(ASLEEP, ASLEEP, ASLEEP);
        PD = 1'b0;
        cycle(CHARGING, CHARGING, CLAMPED);
        read(4'd13);
        cycle(CLAMPED, AWAKE, AWAKE);
        for (int word = 0; word < 16; word++) begin
            read(word[3:0]);
            cycle(AWAKE, AWAKE, AWAKE);
        end
        cycle(AWAKE, AWAKE, AWAKE);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
