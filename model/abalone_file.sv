// Real-number model of the register file, around the sequencer RTL.
`timescale 1ns/1ps

module abalone_file #(
    parameter real CLOCK_NS = 0.30,
    parameter real PREDECODE_NS = 0.30,
    parameter real REPLICA_NS = 0.35,
    parameter real WORDLINE_NS = 0.45,
    parameter real BITLINE_NS = 0.50,
    parameter real OUTPUT_RISE_NS = 0.55,
    parameter real OUTPUT_FALL_NS = 0.55,
    parameter real READ_ENERGY_PJ = 2.5,
    parameter real WRITE_ENERGY_PJ = 2.0,
    parameter real CLOCK_ENERGY_PJ = 1.5,
    parameter real ARRAY_LEAKAGE_NA = 30.0,
    parameter real HEADER_LEAKAGE_NA = 10.0,
    parameter real PERIPHERY_CHARGE_NS = 3.0
) (
    input  logic        CLK,
    input  logic        WE,
    input  logic [3:0]  WA,
    input  logic [15:0] WD,
    input  logic        RE,
    input  logic [3:0]  RA,
    output logic [15:0] RD,
    input  logic        PD,
    input  logic        RST_N,
    output logic        READY,
    input  real         VDD,
    input  real         VDDAO,
    input  real         VSS,
    output real         I_VDD_UA,
    output real         I_VDDAO_UA
);

    // STAGE SUMS
    localparam real WORDLINE_RISE_NS = CLOCK_NS + PREDECODE_NS + REPLICA_NS + WORDLINE_NS;
    localparam real LATCH_OPEN_NS = WORDLINE_RISE_NS + BITLINE_NS;
    localparam real ACCESS_ONE_NS = LATCH_OPEN_NS + OUTPUT_RISE_NS;
    localparam real ACCESS_ZERO_NS = LATCH_OPEN_NS + OUTPUT_FALL_NS;

    // The charging rail is recomputed at this step, well inside its time constant.
    localparam real CHARGE_STEP_NS = 0.1;

    logic guard;
    logic clamp;
    logic hdr_n;
    logic hdr_weak_n;

    logic [15:0] memory [0:15];
    logic [15:0] output_latch;
    logic [15:0] sensed;
    logic        write_accepted;
    logic [3:0]  write_address;
    logic [15:0] write_data;
    logic        wordlines_free;
    logic        headers_off;

    real  VDDP = 0.0;
    real  charge_start_ns = 0.0;
    real  charge_start_v = 0.0;
    real  cycle_energy_pj = 0.0;
    real  active_current_ua = 0.0;
    real  last_rise_ns = -1.0;
    logic cycle_awake = 1'b0;

    // SEQUENCER
    sequencer power_sequencer (
        .clk        (CLK),
        .pd         (PD),
        .rst_n      (RST_N),
        .ready      (READY),
        .guard      (guard),
        .clamp      (clamp),
        .hdr_n      (hdr_n),
        .hdr_weak_n (hdr_weak_n)
    );

    // Row enables follow GUARD and the clamps hold every wordline low, so a row rises only with both released.
    assign wordlines_free = guard === 1'b1 && clamp === 1'b0;
    assign headers_off = hdr_n === 1'b1 && hdr_weak_n === 1'b1;

    // WRITE PORT
    always @(posedge CLK) begin
        write_accepted = WE === 1'b1 && READY === 1'b1;
        write_address = WA;
        write_data = WD;
    end

    always @(negedge CLK)
        if (write_accepted && wordlines_free)
            memory[write_address] = write_data;

    // READ PORT
    // READY is read in the active region of the CLK rise, before the sequencer's flops update it.
    always @(posedge CLK)
        if (RE === 1'b1 && READY === 1'b1 && wordlines_free) begin
            sensed = memory[RA];
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (sensed[bit_index] !== output_latch[bit_index])
                    output_latch[bit_index] <= #(sensed[bit_index] ? ACCESS_ONE_NS : ACCESS_ZERO_NS) sensed[bit_index];
        end

    // OUTPUT GUARD
    always @(negedge guard)
        output_latch <= '0;

    assign RD = output_latch & {16{guard}};

    // PERIPHERY RAIL
    always @(hdr_n, hdr_weak_n, VDD) begin
        charge_start_ns = $realtime;
        charge_start_v = VDDP;
        if (hdr_n === 1'b0)
            VDDP = VDD;
        else if (hdr_weak_n !== 1'b0)
            VDDP = 0.0;
    end

    always begin
        wait (hdr_n === 1'b1 && hdr_weak_n === 1'b0);
        #(CHARGE_STEP_NS);
        if (hdr_n === 1'b1 && hdr_weak_n === 1'b0)
            VDDP = VDD - (VDD - charge_start_v) * $exp(-($realtime - charge_start_ns) / PERIPHERY_CHARGE_NS);
    end

    // SUPPLY CURRENTS
    always @(negedge CLK)
        cycle_awake = hdr_n === 1'b0;

    // The current of the cycle that ends at this rise is set before this rise's accesses start the next one.
    always @(posedge CLK) begin
        if (last_rise_ns >= 0.0 && VDD - VSS > 0.0) begin
            if (cycle_awake)
                cycle_energy_pj += CLOCK_ENERGY_PJ;
            active_current_ua = 1.0e3 * cycle_energy_pj / (($realtime - last_rise_ns) * (VDD - VSS));
        end
        last_rise_ns = $realtime;
        cycle_energy_pj = 0.0;
        if (RE === 1'b1 && READY === 1'b1)
            cycle_energy_pj += READ_ENERGY_PJ;
        if (WE === 1'b1 && READY === 1'b1)
            cycle_energy_pj += WRITE_ENERGY_PJ;
    end

    // Every input pin lands on a gate on VDDP, so the pins add nothing while the periphery is off.
    assign I_VDD_UA = active_current_ua + (headers_off ? 1.0e-3 * HEADER_LEAKAGE_NA : 0.0);
    assign I_VDDAO_UA = 1.0e-3 * ARRAY_LEAKAGE_NA;

endmodule
