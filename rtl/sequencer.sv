// Power-down sequencer of the register file, on the always-on rail.
module sequencer (
    input  logic clk,
    input  logic pd,
    input  logic rst_n,
    output logic ready,
    output logic guard,
    output logic clamp,
    output logic hdr_n,
    output logic hdr_weak_n
);

    logic asleep;
    logic sequencer_clock;
    logic requested;
    logic confirmed;
    logic headers_off;
    logic released;
    logic enabled;

    // CLOCK GATE
    clock_gate gate (
        .clk   (clk),
        .sleep (asleep),
        .gated (sequencer_clock)
    );

    // ENTRY COUNT
    always_ff @(posedge sequencer_clock or negedge rst_n) begin
        if (!rst_n) begin
            requested   <= 1'b1;
            confirmed   <= 1'b1;
            headers_off <= 1'b1;
        end else begin
            requested   <= pd;
            confirmed   <= pd & requested;
            headers_off <= pd & confirmed;
        end
    end

    // RELEASE AT CLK FALL
    always_ff @(negedge sequencer_clock or negedge rst_n) begin
        if (!rst_n)
            released <= 1'b0;
        else
            released <= !(confirmed | headers_off);
    end

    // OUTPUTS

    // Each output is a gate of signals that never change together, so none of them can glitch.
    assign asleep  = headers_off & (pd | !rst_n);
    assign enabled = released & !confirmed;
    assign ready   = released & !requested;

    // LOADED PINS
    pin_driver guard_pin (
        .drive (enabled),
        .pin   (guard)
    );

    pin_driver clamp_pin (
        .drive (!enabled),
        .pin   (clamp)
    );

    pin_driver header_pin (
        .drive (headers_off),
        .pin   (hdr_n)
    );

    pin_driver weak_header_pin (
        .drive (asleep),
        .pin   (hdr_weak_n)
    );

endmodule

// Deliberately a plain OR2 rather than a latch-based clock gate. SLEEP rises just after a
// CLK rise and falls while CLK is high, so the gated clock neither glitches nor loses an edge.
(* keep_hierarchy *)
module clock_gate (
    input  logic clk,
    input  logic sleep,
    output logic gated
);

    assign gated = sleep | clk;

endmodule

// Synthesis puts a buf_4 here. The clamp gates load GUARD and CLAMP with about 60 fF, and the
// header driver gates load each header pin with about 200 fF.
(* keep_hierarchy *)
module pin_driver (
    input  logic drive,
    output logic pin
);

    assign pin = drive;

endmodule
