`timescale 1ns/1ps

module model_read;

    `include "model_parameters.svh"

    localparam real PERIOD_NS = 10.0;
    localparam real LAUNCH_NS = 0.3;
    localparam int  WAKE_CYCLES = 4;

    logic        CLK = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  WA = '0;
    logic [15:0] WD = '0;
    logic        RE = 1'b0;
    logic [3:0]  RA = '0;
    logic [15:0] RD;
    logic        PD = 1'b1;
    logic        RST_N;
    logic        READY;
    real         VDD = 1.8;
    real         VDDAO = 1.8;
    real         VSS = 0.0;
    real         I_VDD_UA;
    real         I_VDDAO_UA;

    real last_change_ns = -1.0;
    real access_one_ns;
    real access_zero_ns;

    abalone_file #(
        .CLOCK_NS            (CLOCK_NS),
        .PREDECODE_NS        (PREDECODE_NS),
        .REPLICA_NS          (REPLICA_NS),
        .WORDLINE_NS         (WORDLINE_NS),
        .BITLINE_NS          (BITLINE_NS),
        .OUTPUT_RISE_NS      (OUTPUT_RISE_NS),
        .OUTPUT_FALL_NS      (OUTPUT_FALL_NS),
        .READ_ENERGY_PJ      (READ_ENERGY_PJ),
        .WRITE_ENERGY_PJ     (WRITE_ENERGY_PJ),
        .CLOCK_ENERGY_PJ     (CLOCK_ENERGY_PJ),
        .ARRAY_LEAKAGE_NA    (ARRAY_LEAKAGE_NA),
        .HEADER_LEAKAGE_NA   (HEADER_LEAKAGE_NA)
    ) dut (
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

    always @(RD)
        last_change_ns = $realtime;

    task automatic fail(input string message);
        $display("model_read error: %s", message);
        $fatal(1);
    endtask

    // Inputs change just after a CLK rise, so the next rise samples them.
    task automatic next_launch();
        @(posedge CLK);
        #(LAUNCH_NS);
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        WE = 1'b1;
        WA = address;
        WD = data;
        next_launch();
        WE = 1'b0;
    endtask

    // The read is sampled at the next rise, and RD has the whole cycle to settle.
    task automatic measure_read(input logic [3:0] address, input logic [15:0] held, input logic [15:0] expected,
                                output real access_ns);
        real edge_ns;
        if (RD !== held)
            fail($sformatf("RD holds %h before the read of word %0d, not %h", RD, address, held));
        RE = 1'b1;
        RA = address;
        @(posedge CLK);
        edge_ns = $realtime;
        #(LAUNCH_NS);
        RE = 1'b0;
        @(posedge CLK);
        if (last_change_ns < edge_ns)
            fail($sformatf("RD never changed in the read of word %0d", address));
        if (RD !== expected)
            fail($sformatf("RD holds %h after the read of word %0d, not %h", RD, address, expected));
        access_ns = last_change_ns - edge_ns;
        #(LAUNCH_NS);
    endtask

    // SEQUENCE
    initial begin
        #(LAUNCH_NS);
        RST_N = 1'b0;
        repeat (2) next_launch();
        RST_N = 1'b1;
        next_launch();
        PD = 1'b0;
        repeat (WAKE_CYCLES) begin
            if (READY !== 1'b1)
                next_launch();
        end
        if (READY !== 1'b1)
            fail($sformatf("READY is %b %0d cycles after the release", READY, WAKE_CYCLES));

        write_word(4'd0, 16'hFFFF);
        write_word(4'd15, 16'h0000);
        measure_read(4'd0, 16'h0000, 16'hFFFF, access_one_ns);
        measure_read(4'd15, 16'hFFFF, 16'h0000, access_zero_ns);

        $display("access_one_ns = %.4f", access_one_ns);
        $display("access_zero_ns = %.4f", access_zero_ns);
        $display("access_ns = %.4f", access_one_ns > access_zero_ns ? access_one_ns : access_zero_ns);
        $finish;
    end

endmodule
