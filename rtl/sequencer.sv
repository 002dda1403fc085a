`timescale 1ns / 1ps

// Phase sequencer of one channel. sequencer_core counts the sixteen clock
// periods of a crossing and decodes every phase half a period ahead of the
// edge that starts it. phase_driver takes each decode into a flop of its own
// on that edge, and makes the half-period and integrate phases from clock
// gates and a cross-coupled NOR pair. The channel benches co-simulate the core
// and run the driver at transistor level, so every edge that reaches a switch
// leaves a real flop or gate.

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic mode_in,
    output logic mode,
    output logic rst,
    output logic ls,
    output logic \release ,
    output logic hold_off,
    output logic phi1,
    output logic phi2,
    output logic irst,
    output logic bypass,
    output logic bypass_amp,
    output logic frame
);

    logic rst_next;
    logic release_next_n;
    logic hold_off_next;
    logic phi2_next_n;
    logic frame_next;
    logic mode_next;
    logic bypass_next;
    logic bypass_amp_next;
    logic ls_keep_next;
    logic irst_next;
    logic phi1_next_n;

    sequencer_core core (
        .clk             (clk),
        .rst_n           (rst_n),
        .mode_in         (mode_in),
        .rst_next        (rst_next),
        .release_next_n  (release_next_n),
        .hold_off_next   (hold_off_next),
        .phi2_next_n     (phi2_next_n),
        .frame_next      (frame_next),
        .mode_next       (mode_next),
        .bypass_next     (bypass_next),
        .bypass_amp_next (bypass_amp_next),
        .ls_keep_next    (ls_keep_next),
        .irst_next       (irst_next),
        .phi1_next_n     (phi1_next_n)
    );

    phase_driver driver (
        .clk             (clk),
        .rst_n           (rst_n),
        .rst_next        (rst_next),
        .release_next_n  (release_next_n),
        .hold_off_next   (hold_off_next),
        .phi2_next_n     (phi2_next_n),
        .frame_next      (frame_next),
        .mode_next       (mode_next),
        .bypass_next     (bypass_next),
        .bypass_amp_next (bypass_amp_next),
        .ls_keep_next    (ls_keep_next),
        .irst_next       (irst_next),
        .phi1_next_n     (phi1_next_n),
        .mode            (mode),
        .rst             (rst),
        .ls              (ls),
        .\release        (\release ),
        .hold_off        (hold_off),
        .phi1            (phi1),
        .phi2            (phi2),
        .irst            (irst),
        .bypass          (bypass),
        .bypass_amp      (bypass_amp),
        .frame           (frame)
    );

endmodule

// Synchronisers, period counter and decodes. Every output leaves a flop on the
// clock edge opposite to the one on which phase_driver takes it, so it has
// half a period to reach the driver's D pin.

module sequencer_core (
    input  logic clk,
    input  logic rst_n,
    input  logic mode_in,
    output logic rst_next,
    output logic release_next_n,
    output logic hold_off_next,
    output logic phi2_next_n,
    output logic frame_next,
    output logic mode_next,
    output logic bypass_next,
    output logic bypass_amp_next,
    output logic ls_keep_next,
    output logic irst_next,
    output logic phi1_next_n
);

    // Reset synchroniser
    logic reset_stage;
    logic run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_stage <= 1'b0;
            run_n       <= 1'b0;
        end else begin
            reset_stage <= 1'b1;
            run_n       <= reset_stage;
        end

    // Mode synchroniser
    // It runs from rst_n rather than from the synchronised reset, so the first
    // crossing takes mode_in from the edge two before its period 0 like every other.
    logic [1:0] mode_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) mode_sync <= 2'b00;
        else        mode_sync <= {mode_sync[0], mode_in};

    // Period counter
    // The counter leaves reset at 15, so the first edge after the synchroniser
    // starts period 0.
    logic [3:0] period;
    logic [3:0] next_period;
    logic [1:0] crossings;

    assign next_period = period + 4'd1;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            period    <= 4'd15;
            crossings <= 2'd0;
        end else begin
            period <= next_period;
            if (next_period == 4'd0 && crossings != 2'd3) crossings <= crossings + 2'd1;
        end

    // Decodes for the driver's rising-edge flops
    // Taken at the falling edge for the period that the next rising edge starts.
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) begin
            rst_next        <= 1'b1;
            release_next_n  <= 1'b1;
            hold_off_next   <= 1'b0;
            phi2_next_n     <= 1'b1;
            frame_next      <= 1'b0;
            mode_next       <= 1'b0;
            bypass_next     <= 1'b1;
            bypass_amp_next <= 1'b1;
        end else begin
            rst_next       <= (next_period <= 4'd1);
            release_next_n <= !(next_period >= 4'd2 && next_period <= 4'd6);
            hold_off_next  <= (next_period >= 4'd7);
            phi2_next_n    <= !(next_period >= 4'd8);
            frame_next     <= (next_period == 4'd0);

            // Mode latch
            if (next_period == 4'd0) mode_next <= mode_sync[1];

            // The bypass opens in the hold period before the third crossing.
            // Opened with that crossing's reset, the filters kept the reset's
            // kick on the bias lines (note on the channel baseline).
            if (next_period == 4'd15 && crossings == 2'd2) bypass_next <= 1'b0;

            // The amplifier's own bias filters open a crossing earlier. Its
            // regulation loop takes about a crossing to recover from that edge,
            // and crossing 2, the channel's first in operation, must not see it.
            if (next_period == 4'd15 && crossings == 2'd1) bypass_amp_next <= 1'b0;
        end

    // Decodes for the driver's falling-edge flops
    // Taken at the rising edge for the period that it starts.
    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            ls_keep_next <= 1'b1;
            irst_next    <= 1'b0;
            phi1_next_n  <= 1'b1;
        end else begin
            ls_keep_next <= (next_period != 4'd1);
            irst_next    <= (next_period <= 4'd1);
            phi1_next_n  <= !(next_period >= 4'd7 && next_period <= 4'd14);
        end

endmodule

// Last flop of every output, clock gates, non-overlap generator and output
// drivers. Its flops reset from rst_n itself, so every output takes its reset
// level at once; the core holds each D pin at that level until its own
// synchroniser lets it run.

module phase_driver (
    input  logic clk,
    input  logic rst_n,
    input  logic rst_next,
    input  logic release_next_n,
    input  logic hold_off_next,
    input  logic phi2_next_n,
    input  logic frame_next,
    input  logic mode_next,
    input  logic bypass_next,
    input  logic bypass_amp_next,
    input  logic ls_keep_next,
    input  logic irst_next,
    input  logic phi1_next_n,
    output logic mode,
    output logic rst,
    output logic ls,
    output logic \release ,
    output logic hold_off,
    output logic phi1,
    output logic phi2,
    output logic irst,
    output logic bypass,
    output logic bypass_amp,
    output logic frame
);

    // Rising-edge flops
    logic rst_q;
    logic release_enable_n;
    logic hold_off_q;
    logic phi2_enable_n;
    logic frame_q;
    logic mode_q;
    logic bypass_q;
    logic bypass_amp_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rst_q            <= 1'b1;
            release_enable_n <= 1'b1;
            hold_off_q       <= 1'b0;
            phi2_enable_n    <= 1'b1;
            frame_q          <= 1'b0;
            mode_q           <= 1'b0;
            bypass_q         <= 1'b1;
            bypass_amp_q     <= 1'b1;
        end else begin
            rst_q            <= rst_next;
            release_enable_n <= release_next_n;
            hold_off_q       <= hold_off_next;
            phi2_enable_n    <= phi2_next_n;
            frame_q          <= frame_next;
            mode_q           <= mode_next;
            bypass_q         <= bypass_next;
            bypass_amp_q     <= bypass_amp_next;
        end

    // Falling-edge flops
    logic ls_keep;
    logic irst_q;
    logic phi1_enable_n;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            ls_keep       <= 1'b1;
            irst_q        <= 1'b0;
            phi1_enable_n <= 1'b1;
        end else begin
            ls_keep       <= ls_keep_next;
            irst_q        <= irst_next;
            phi1_enable_n <= phi1_next_n;
        end

    // Half-period gates
    // Each gate sees one input change at a time. release_enable_n changes just
    // after a rising edge, while clk holds the NOR low, and ls_keep and irst_q
    // change at falling edges, half a period away from any edge of rst_q.
    logic clk_n;
    logic release_gated;
    logic ls_gated;
    logic irst_gated;

    sg13g2_inv_1  clock_invert (.Y(clk_n),         .A(clk));
    sg13g2_nor2_1 release_gate (.Y(release_gated), .A(release_enable_n), .B(clk));
    sg13g2_and2_1 ls_gate      (.X(ls_gated),      .A(rst_q),            .B(ls_keep));
    sg13g2_and2_1 irst_gate    (.X(irst_gated),    .A(rst_q),            .B(irst_q));

    // Non-overlap generator
    // Each NOR takes the other phase back from its output pin through two delay
    // cells, so a phase rises only after the other one has fallen at the pins.
    // The enables change only while their own clock input holds the NOR low.
    logic phi1_gated;
    logic phi2_gated;
    logic phi1_delay;
    logic phi1_late;
    logic phi2_delay;
    logic phi2_late;

    sg13g2_nor3_1 phi1_gate (.Y(phi1_gated), .A(phi1_enable_n), .B(clk_n), .C(phi2_late));
    sg13g2_nor3_1 phi2_gate (.Y(phi2_gated), .A(phi2_enable_n), .B(clk),   .C(phi1_late));

    sg13g2_dlygate4sd3_1 phi1_delay_first  (.X(phi1_delay), .A(phi1));
    sg13g2_dlygate4sd3_1 phi1_delay_second (.X(phi1_late),  .A(phi1_delay));
    sg13g2_dlygate4sd3_1 phi2_delay_first  (.X(phi2_delay), .A(phi2));
    sg13g2_dlygate4sd3_1 phi2_delay_second (.X(phi2_late),  .A(phi2_delay));

    // Output drivers
    sg13g2_buf_4 mode_driver       (.X(mode),       .A(mode_q));
    sg13g2_buf_4 rst_driver        (.X(rst),        .A(rst_q));
    sg13g2_buf_4 ls_driver         (.X(ls),         .A(ls_gated));
    sg13g2_buf_4 release_driver    (.X(\release ),  .A(release_gated));
    sg13g2_buf_4 hold_off_driver   (.X(hold_off),   .A(hold_off_q));
    sg13g2_buf_4 phi1_driver       (.X(phi1),       .A(phi1_gated));
    sg13g2_buf_4 phi2_driver       (.X(phi2),       .A(phi2_gated));
    sg13g2_buf_4 irst_driver       (.X(irst),       .A(irst_gated));
    sg13g2_buf_4 bypass_driver     (.X(bypass),     .A(bypass_q));
    sg13g2_buf_4 bypass_amp_driver (.X(bypass_amp), .A(bypass_amp_q));
    sg13g2_buf_4 frame_driver      (.X(frame),      .A(frame_q));

endmodule
