`timescale 1ns/1ps

module reset_test;

    localparam real PERIOD_NS = 10.0;
    localparam int  RESET_CYCLES = 5;

    logic        CLK = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  WA = '0;
    logic [15:0] WD = '0;
    logic        RE = 1'b0;
    logic [3:0]  RA = '0;
    logic [15:0] RD;
    logic        PD = 1'b0;
    logic        RST_N = 1'bx;
    logic        READY;
    real         VDD = 1.8;
    real         VDDAO = 1.8;
    real         VSS = 0.0;
    real         I_VDD_UA;
    real         I_VDDAO_UA;

    int unknowns = 0;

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

    // COUNTS
    task automatic count_bits(input string where, input string name, input logic [15:0] value, input int width);
        for (int bit_index = 0; bit_index < width; bit_index++)
            if (value[bit_index] === 1'bx || value[bit_index] === 1'bz) begin
                unknowns++;
                $display("unknown in %s: %s bit %0d is %b", where, name, bit_index, value[bit_index]);
            end
    endtask

    task automatic count_real(input string where, input string name, input real value);
        if (value != value) begin
            unknowns++;
            $display("unknown in %s: %s is not a number", where, name);
        end
    endtask

    task automatic count_outputs(input string where);
        count_bits(where, "ready", dut.power_sequencer.ready, 1);
        count_bits(where, "guard", dut.power_sequencer.guard, 1);
        count_bits(where, "clamp", dut.power_sequencer.clamp, 1);
        count_bits(where, "hdr_n", dut.power_sequencer.hdr_n, 1);
        count_bits(where, "hdr_weak_n", dut.power_sequencer.hdr_weak_n, 1);
        count_bits(where, "RD", RD, 16);
        count_bits(where, "READY", READY, 1);
        count_real(where, "I_VDD_UA", I_VDD_UA);
        count_real(where, "I_VDDAO_UA", I_VDDAO_UA);
    endtask

    // SEQUENCE
    initial begin

        // RESET WITHOUT A CLOCK
        #1.0;
        RST_N = 1'b0;
        #(PERIOD_NS);
        count_outputs("reset without a clock");

        // RESET WITH THE CLOCK RUNNING
        PD = 1'b1;
        repeat (RESET_CYCLES) begin
            #(PERIOD_NS / 2) CLK = 1'b1;
            #(PERIOD_NS / 2) CLK = 1'b0;
        end
        #(PERIOD_NS / 2) CLK = 1'b1;
        #(PERIOD_NS / 4);
        count_outputs("reset with the clock running");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
