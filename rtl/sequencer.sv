`timescale 1ns / 1ps

// Phase sequencer of one channel. A four-bit period counter steps through the
// sixteen clock periods of a crossing, and flops decode the next period so that
// every phase leaves a flop or a glitch-free clock gate. The integrate phases
// come from a cross-coupled NOR pair with kit delay cells in its feedback, so
// their non-overlap gaps exist only at transistor level or with the flow's delays.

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

    // Period counter and rising-edge decodes
    // The counter leaves reset at 15, so the first edge after the synchroniser
    // starts period 0.
    logic [3:0] period;
    logic [3:0] next_period;
    logic [1:0] crossings;
    logic       rst_q;
    logic       release_enable_n;
    logic       hold_off_q;
    logic       phi2_enable_n;
    logic       frame_q;
    logic       mode_q;
    logic       bypass_q;
    logic       bypass_amp_q;

    assign next_period = period + 4'd1;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            period           <= 4'd15;
            crossings        <= 2'd0;
            rst_q            <= 1'b1;
            release_enable_n <= 1'b1;
            hold_off_q       <= 1'b0;
            phi2_enable_n    <= 1'b1;
            frame_q          <= 1'b0;
            mode_q           <= 1'b0;
            bypass_q         <= 1'b1;
            bypass_amp_q     <= 1'b1;
        end else begin
            period           <= next_period;
            rst_q            <= (next_period <= 4'd1);
            release_enable_n <= !(next_period >= 4'd2 && next_period <= 4'd6);
            hold_off_q       <= (next_period >= 4'd7);
            phi2_enable_n    <= !(next_period >= 4'd8);
            frame_q          <= (next_period == 4'd0);
            if (next_period == 4'd0) begin
                mode_q <= mode_sync[1];
                if (crossings != 2'd3) crossings <= crossings + 2'd1;
            end

            // The bypass opens in the hold period before the third crossing.
            // Opened with that crossing's reset, the filters kept the reset's
            // kick on the bias lines (note on the channel baseline).
            if (next_period == 4'd15 && crossings == 2'd2) bypass_q <= 1'b0;

            // The amplifier's own bias filters open a crossing earlier. Its
            // regulation loop takes about a crossing to recover from that edge,
            // and crossing 2, the channel's first in operation, must not see it.
            if (next_period == 4'd15 && crossings == 2'd1) bypass_amp_q <= 1'b0;
        end

    // Falling-edge decodes
    logic ls_keep;
    logic irst_q;
    logic phi1_enable_n;

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) begin
            ls_keep       <= 1'b1;
            irst_q        <= 1'b0;
            phi1_enable_n <= 1'b1;
        end else begin
            ls_keep       <= (period != 4'd1);
            irst_q        <= (period <= 4'd1);
            phi1_enable_n <= !(period >= 4'd7 && period <= 4'd14);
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
    sg13g2_buf_4 mode_driver     (.X(mode),       .A(mode_q));
    sg13g2_buf_4 rst_driver      (.X(rst),        .A(rst_q));
    sg13g2_buf_4 ls_driver       (.X(ls),         .A(ls_gated));
    sg13g2_buf_4 release_driver  (.X(\release ),  .A(release_gated));
    sg13g2_buf_4 hold_off_driver (.X(hold_off),   .A(hold_off_q));
    sg13g2_buf_4 phi1_driver     (.X(phi1),       .A(phi1_gated));
    sg13g2_buf_4 phi2_driver     (.X(phi2),       .A(phi2_gated));
    sg13g2_buf_4 irst_driver     (.X(irst),       .A(irst_gated));
    sg13g2_buf_4 bypass_driver   (.X(bypass),     .A(bypass_q));
    sg13g2_buf_4 bypass_amp_driver (.X(bypass_amp), .A(bypass_amp_q));
    sg13g2_buf_4 frame_driver    (.X(frame),      .A(frame_q));

endmodule
