`timescale 1ns / 1ps

// Self-checking bench of the sequencer. A reference model of the timing table,
// kept apart from the RTL, predicts every output in each half period, and
// monitors check pulse widths, counts and order, the non-overlap of the
// integrate phases, the mode latch, the bypass length and the start rule.

module sequencer_tb;

    parameter real PERIOD = 19.27;
    parameter real SETUP = 1.0;
    parameter real MAX_GAP = 3.0;
    parameter real MAX_SKEW = 1.0;
    parameter int REPORT_LIMIT = 20;

    localparam int OUTPUTS = 11;

    logic clk = 1'b0;
    logic rst_n;
    logic mode_in = 1'b0;
    wire  mode, rst, ls, release_phase, hold_off, phi1, phi2, irst, bypass, bypass_amp, frame;

    sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .mode_in  (mode_in),
        .mode     (mode),
        .rst      (rst),
        .ls       (ls),
        .\release (release_phase),
        .hold_off (hold_off),
        .phi1     (phi1),
        .phi2     (phi2),
        .irst     (irst),
        .bypass   (bypass),
        .bypass_amp (bypass_amp),
        .frame    (frame)
    );

    int failures = 0;
    int unknown_outputs = 0;
    int samples = 0;
    int crossings_checked = 0;
    int overlaps = 0;
    int starts_checked = 0;
    int bypass_periods = -1;
    int bypass_amp_periods = -1;
    int reported = 0;

    task automatic fail(input string message);
        failures++;
        if (reported < REPORT_LIMIT) $display("FAIL %0.3f ns: %s", $realtime, message);
        else if (reported == REPORT_LIMIT) $display("further failures not shown");
        reported++;
    endtask

    // Clock and edge record
    int  edge_index = 0;
    real edge_time[0:4095];
    logic mode_at_edge[0:4095];

    initial forever begin
        #(PERIOD / 2.0);
        edge_index++;
        edge_time[edge_index] = $realtime;
        mode_at_edge[edge_index] = mode_in;
        clk = 1'b1;
        #(PERIOD / 2.0);
        clk = 1'b0;
    end

    // Reset tracking
    // The first edge is the first rising edge at least SETUP after rst_n rises,
    // and the crossing starts two edges later.
    real rise_time;
    bit  awaiting_first_edge = 0;
    bit  started = 0;
    int  first_edge = 0;
    int  start_edge = 0;
    int  resets = 0;

    always @(negedge rst_n) begin
        started = 0;
        awaiting_first_edge = 0;
        resets++;
    end

    always @(posedge rst_n) begin
        rise_time = $realtime;
        awaiting_first_edge = 1;
    end

    always @(posedge clk)
        if (awaiting_first_edge && rst_n === 1'b1 && $realtime - rise_time >= SETUP) begin
            awaiting_first_edge = 0;
            first_edge = edge_index;
            start_edge = edge_index + 2;
            started = 1;
        end

    function automatic bit running();
        return rst_n === 1'b1 && started && edge_index >= start_edge;
    endfunction

    // Reference model of the timing table
    // Order: bypass_amp mode rst ls release hold_off phi1 phi2 irst bypass frame
    function automatic logic [OUTPUTS-1:0] expected(input bit low_half);
        int  offset;
        int  k;
        int  crossing;
        bit  e_mode, e_rst, e_ls, e_release, e_hold_off, e_phi1, e_phi2, e_irst, e_bypass, e_bypass_amp, e_frame;
        if (!running())
            return {1'b1, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0};
        offset = edge_index - start_edge;
        k = offset % 16;
        crossing = offset / 16;
        e_rst      = k == 0 || k == 1;
        e_ls       = k == 0 || (k == 1 && !low_half);
        e_release  = low_half && k >= 2 && k <= 6;
        e_hold_off = k >= 7;
        e_phi1     = !low_half && k >= 8;
        e_phi2     = low_half && k >= 8;
        e_irst     = (k == 0 && low_half) || k == 1;
        e_frame    = k == 0;
        e_bypass   = offset < 31;
        e_bypass_amp = offset < 15;
        e_mode     = mode_at_edge[start_edge + 16 * crossing - 2];
        return {e_bypass_amp, e_mode, e_rst, e_ls, e_release, e_hold_off, e_phi1, e_phi2, e_irst, e_bypass, e_frame};
    endfunction

    function automatic string output_name(input int index);
        string names[OUTPUTS] = '{"frame", "bypass", "irst", "phi2", "phi1", "hold_off",
                                  "release", "ls", "rst", "mode", "bypass_amp"};
        return names[index];
    endfunction

    wire [OUTPUTS-1:0] actual = {bypass_amp, mode, rst, ls, release_phase, hold_off, phi1, phi2, irst, bypass, frame};

    // Sampling
    // Four samples a period, two in each half and a quarter of a half away from
    // every edge, so the flow's delays do not move a sample across a change.
    bit window_open = 0;
    int window_resets;

    task automatic sample(input bit low_half);
        logic [OUTPUTS-1:0] want;
        samples++;
        want = expected(low_half);
        for (int i = 0; i < OUTPUTS; i++) begin
            if (actual[i] === 1'bx || actual[i] === 1'bz) begin
                unknown_outputs++;
                fail($sformatf("%s is %b", output_name(i), actual[i]));
            end else if (actual[i] !== want[i]) begin
                fail($sformatf("%s is %b, model %b (edge %0d, start edge %0d)",
                               output_name(i), actual[i], want[i], edge_index, start_edge));
            end
        end
    endtask

    always @(posedge clk) begin
        #(PERIOD / 8.0);
        close_window();
        sample(0);
        #(PERIOD / 4.0);
        sample(0);
        #(PERIOD / 4.0);
        sample(1);
        #(PERIOD / 4.0);
        sample(1);
    end

    // Non-overlap
    always @(phi1 or phi2)
        if (phi1 === 1'b1 && phi2 === 1'b1) begin
            overlaps++;
            fail("phi1 and phi2 both high");
        end

    // Pulse counts and order in each crossing
    // A window runs from an eighth of a period after one period 0 starts to the
    // same point of the next, so it holds every rise of its crossing and the
    // rst, ls and frame rises that start the next one.
    int  rises[OUTPUTS];
    real first_rise[OUTPUTS];
    int  expected_rises[OUTPUTS] = '{1, 0, 1, 8, 8, 1, 5, 1, 1, 0, 0};

    task automatic close_window();
        if (!running() || (edge_index - start_edge) % 16 != 0) return;
        if (window_open && window_resets == resets) begin
            crossings_checked++;
            for (int i = 0; i < OUTPUTS; i++)
                if (i != 1 && i != 9 && i != 10 && rises[i] != expected_rises[i])
                    fail($sformatf("%s rose %0d times in a crossing, expected %0d",
                                   output_name(i), rises[i], expected_rises[i]));
            // irst, release, hold_off, phi1, phi2, then the next rst
            if (!(first_rise[2] < first_rise[6] && first_rise[6] < first_rise[5] &&
                  first_rise[5] < first_rise[4] && first_rise[4] < first_rise[3] &&
                  first_rise[3] < first_rise[8]))
                fail("phases out of order in a crossing");
            if (first_rise[8] - first_rise[0] > MAX_SKEW || first_rise[0] - first_rise[8] > MAX_SKEW)
                fail("frame does not rise with rst");
        end
        window_open = 1;
        window_resets = resets;
        for (int i = 0; i < OUTPUTS; i++) begin
            rises[i] = 0;
            first_rise[i] = 0.0;
        end
    endtask

    for (genvar i = 0; i < OUTPUTS; i++) begin : count
        always @(posedge actual[i]) begin
            if (rises[i] == 0) first_rise[i] = $realtime;
            rises[i]++;
        end
    end

    // Pulse widths
    real rise_at[OUTPUTS];
    int  rise_resets[OUTPUTS];
    bit  rise_running[OUTPUTS];
    real nominal_width[OUTPUTS] = '{1.0, 0.0, 1.5, 0.5, 0.5, 9.0, 0.5, 1.5, 2.0, 0.0, 0.0};
    bit  phase_gated[OUTPUTS] = '{0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 0};

    for (genvar i = 0; i < OUTPUTS; i++) begin : width
        always @(posedge actual[i]) begin
            rise_at[i] = $realtime;
            rise_resets[i] = resets;
            rise_running[i] = running();
        end
        always @(negedge actual[i]) begin
            real high;
            real nominal;
            high = $realtime - rise_at[i];
            nominal = nominal_width[i] * PERIOD;
            if (nominal > 0.0 && rise_running[i] && rise_resets[i] == resets && rst_n === 1'b1) begin
                if (phase_gated[i] && (high > nominal + MAX_SKEW || high < nominal - MAX_GAP))
                    fail($sformatf("%s high for %0.3f ns, nominal %0.3f ns less the gap",
                                   output_name(i), high, nominal));
                if (!phase_gated[i] && (high > nominal + MAX_SKEW || high < nominal - MAX_SKEW))
                    fail($sformatf("%s high for %0.3f ns, expected %0.3f ns",
                                   output_name(i), high, nominal));
            end
        end
    end

    // Start rule
    bit frame_seen;

    always @(negedge rst_n) frame_seen = 0;

    always @(posedge frame)
        if (rst_n === 1'b1 && !frame_seen) begin
            frame_seen = 1;
            starts_checked++;
            if (!started || edge_index != first_edge + 2 || $realtime - edge_time[edge_index] > MAX_SKEW)
                fail($sformatf("first frame at edge %0d, first edge after rst_n %0d",
                               edge_index, first_edge));
            else
                $display("start: rst_n rose at %0.3f ns, first edge %0d at %0.3f ns, period 0 at edge %0d",
                         rise_time, first_edge, edge_time[first_edge], edge_index);
        end

    // Bypass length
    always @(negedge bypass)
        if (rst_n === 1'b1 && started) begin
            bypass_periods = edge_index - start_edge;
            if (bypass_periods != 31 || $realtime - edge_time[edge_index] > MAX_SKEW)
                fail($sformatf("bypass fell %0d periods after period 0", bypass_periods));
        end

    always @(negedge bypass_amp)
        if (rst_n === 1'b1 && started) begin
            bypass_amp_periods = edge_index - start_edge;
            if (bypass_amp_periods != 15 || $realtime - edge_time[edge_index] > MAX_SKEW)
                fail($sformatf("bypass_amp fell %0d periods after period 0", bypass_amp_periods));
        end

    // Stimulus
    // Changes of rst_n and mode_in keep clear of clock edges and of the samples.
    task automatic wait_edge(input int index);
        wait (edge_index >= index);
    endtask

    task automatic at_period(input int crossing, input int k, input real delay);
        wait (started);
        wait_edge(start_edge + 16 * crossing + k);
        #(delay);
    endtask

    task automatic check_reset_levels();
        logic [OUTPUTS-1:0] want = {1'b1, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0};
        if (actual !== want) fail($sformatf("outputs %b right after rst_n fell, expected %b", actual, want));
    endtask

    initial begin
        rst_n = 1'b0;

        // Power-on reset, released 4 ns before an edge
        wait_edge(4);
        #(PERIOD - 4.0);
        rst_n = 1'b1;

        // Calibration, science, calibration
        at_period(2, 5, 3.0);
        mode_in = 1'b1;
        at_period(4, 9, 3.0);
        mode_in = 1'b0;

        // A change after the period 14 edge waits one more crossing
        at_period(6, 14, 3.0);
        mode_in = 1'b1;
        at_period(8, 3, 11.0);
        mode_in = 1'b0;

        // Reset inside a phi1 pulse, released 1 ns after an edge in science mode
        at_period(10, 10, 3.0);
        rst_n = 1'b0;
        #0.5;
        check_reset_levels();
        mode_in = 1'b1;
        wait_edge(edge_index + 3);
        #1.0;
        rst_n = 1'b1;

        // Reset inside a release pulse, released in a low half
        at_period(3, 4, 13.0);
        rst_n = 1'b0;
        #0.5;
        check_reset_levels();
        mode_in = 1'b0;
        wait_edge(edge_index + 2);
        #(PERIOD / 2.0 + 3.0);
        rst_n = 1'b1;
        at_period(1, 6, 3.0);
        mode_in = 1'b1;
        at_period(3, 15, 3.0);

        if (starts_checked != 3) fail($sformatf("%0d starts seen, expected 3", starts_checked));
        if (crossings_checked < 12) fail($sformatf("only %0d crossings checked", crossings_checked));
        $display("samples = %0d", samples);
        $display("crossings_checked = %0d", crossings_checked);
        $display("starts_checked = %0d", starts_checked);
        $display("bypass_periods = %0d", bypass_periods);
        $display("bypass_amp_periods = %0d", bypass_amp_periods);
        $display("overlaps = %0d", overlaps);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(250 * 16 * PERIOD);
        fail("bench timed out");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
