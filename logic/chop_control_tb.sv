// Self-checking testbench of chop_control, with a de-chopping ADC model
`timescale 1ns / 1ps

module chop_control_tb;

    localparam real OFFSET = 6e-3;
    localparam int PRBS_LENGTH = 32767;
    localparam int PRINTED = 1000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sample;
    logic [1:0] mode;
    logic       chop;
    logic       chop_state;

    chop_control dut (
        .clk(clk),
        .rst_n(rst_n),
        .sample(sample),
        .mode(mode),
        .chop(chop),
        .chop_state(chop_state)
    );

    always #10 clk = !clk;

    // results
    int failures = 0;
    int checks = 0;
    int unknowns = 0;
    int pairs = 0;
    bit watching = 1'b0;

    task automatic fail(string what, string expected, string got);
        failures++;
        if (failures <= PRINTED)
            $display("FAIL at %0.1f ns: %s: expected %s, got %s", $realtime, what, expected, got);
        if (failures == PRINTED) $display("further failures are counted, not printed");
    endtask

    task automatic check_bit(string what, logic expected, logic got);
        checks++;
        if (got !== expected) fail(what, $sformatf("%b", expected), $sformatf("%b", got));
    endtask

    // reference sequence of the random mode
    bit prbs[PRBS_LENGTH];

    task automatic build_prbs();
        bit [14:0] window;
        bit [14:0] first;
        int period;

        window = '0;
        for (int k = 0; k < PRBS_LENGTH; k++) begin
            prbs[k] = !(window[14] ^ window[13]);
            window = {window[13:0], prbs[k]};
            if (k == 0) first = window;
            else if (window == first && period == 0) period = k;
        end

        // maximal length: the first state comes back after exactly 2^15 - 1 steps
        window = {window[13:0], !(window[14] ^ window[13])};
        checks++;
        if (period != 0) fail("PRBS period", "32767", $sformatf("%0d", period));
        else if (window != first) fail("PRBS period", "32767", "other");
    endtask

    function automatic bit expected_chop(logic [1:0] applied, int start_count);
        case (applied)
            2'b01: return start_count % 2;
            2'b10: return (start_count / 2) % 2;
            2'b11: return prbs[start_count % PRBS_LENGTH];
            default: return 1'b0;
        endcase
    endfunction

    // unknowns from the first reset on
    // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits, so each output
    // is tested on its own.
    always @(clk or chop or chop_state)
        if (watching && ($isunknown(chop) || $isunknown(chop_state))) begin
            unknowns++;
            if (unknowns <= PRINTED)
                $display("UNKNOWN at %0.1f ns: chop %b, chop_state %b", $realtime, chop,
                         chop_state);
        end

    // reference model, checked at every clk
    typedef enum {UNSEEN, LOW, HIGH} level_t;

    level_t last_level = UNSEEN;
    int     edges_since_release = 0;
    int     start_count = 0;
    logic   model_chop = 1'b0;
    logic   model_state = 1'b0;
    logic   sample_at_edge;
    logic   sample_before_edge = 1'b0;
    logic   chop_before;
    int     resets = 0;

    always @(negedge rst_n) begin
        resets++;
        last_level = UNSEEN;
        edges_since_release = 0;
        start_count = 0;
        model_chop = 1'b0;
        model_state = 1'b0;
        #1;
        check_bit("chop on reset", 1'b0, chop);
        check_bit("chop_state on reset", 1'b0, chop_state);
    end

    always @(posedge clk) begin
        sample_at_edge = sample;
        chop_before = chop;

        if (rst_n !== 1'b1) begin
            edges_since_release = 0;
        end else if (edges_since_release < 2) begin
            edges_since_release++;
        end else begin
            if (sample && last_level == LOW) begin
                model_chop = expected_chop(mode, start_count);
                start_count++;
            end
            if (!sample && last_level != LOW) model_state = model_chop;
            if (sample) last_level = HIGH;
            else last_level = LOW;
        end

        #1;
        check_bit("chop", model_chop, chop);
        check_bit("chop_state", model_state, chop_state);

        // chop may move only at the first edge of phi1, or on a reset
        checks++;
        if (chop !== chop_before && rst_n === 1'b1 && !(sample_at_edge && !sample_before_edge))
            fail("chop moved outside the first slot of phi1", $sformatf("%b", chop_before),
                 $sformatf("%b", chop));
        sample_before_edge = sample_at_edge;
    end

    // sample-and-hold and de-chopping ADC
    // Each held sample carries the offset with the sign of the chop it was taken with. The
    // ADC reads chop_state one clk into the hold and again at the end of the next phi1,
    // drops any sample that a reset overlapped, and averages pairs of opposite state.
    // Slots of held samples: the one in hold, the one being converted, and one awaiting its pair
    localparam int CURRENT = 0;
    localparam int PREVIOUS = 1;
    localparam int PENDING = 2;

    real  input_v = 0.0;
    bit   held_valid[3];
    real  held_input[3];
    real  held_v[3];
    logic held_chop[3];
    logic early_state[3];
    logic late_state[3];
    int   held_resets[3];

    task automatic move(int from, int to);
        held_valid[to] = held_valid[from];
        held_input[to] = held_input[from];
        held_v[to] = held_v[from];
        held_chop[to] = held_chop[from];
        early_state[to] = early_state[from];
        late_state[to] = late_state[from];
        held_resets[to] = held_resets[from];
    endtask

    task automatic convert();
        real result;
        real expected;

        late_state[PREVIOUS] = chop_state;
        if (!held_valid[PREVIOUS] || resets != held_resets[PREVIOUS] || rst_n !== 1'b1) begin
            held_valid[PENDING] = 1'b0;
            return;
        end

        check_bit("chop_state one clk into the hold", held_chop[PREVIOUS], early_state[PREVIOUS]);
        check_bit("chop_state at the end of the next phi1", held_chop[PREVIOUS],
                  late_state[PREVIOUS]);

        if (held_valid[PENDING] && late_state[PENDING] !== late_state[PREVIOUS]) begin
            result = (held_v[PENDING] + held_v[PREVIOUS]) / 2.0;
            expected = (held_input[PENDING] + held_input[PREVIOUS]) / 2.0;
            checks++;
            pairs++;
            if (result - expected > 1e-6 || expected - result > 1e-6)
                fail("de-chopped pair", $sformatf("%0.6f V", expected),
                     $sformatf("%0.6f V", result));
            held_valid[PENDING] = 1'b0;
        end else begin
            move(PREVIOUS, PENDING);
        end
    endtask

    initial for (int slot = 0; slot < 3; slot++) held_valid[slot] = 1'b0;

    always @(negedge sample) if (watching && sample === 1'b0) begin
        convert();

        held_valid[CURRENT] = rst_n === 1'b1;
        held_input[CURRENT] = input_v;
        held_chop[CURRENT] = chop;
        held_v[CURRENT] = input_v + (chop ? -OFFSET : OFFSET);
        held_resets[CURRENT] = resets;
        @(negedge clk);
        early_state[CURRENT] = chop_state;
        if (resets != held_resets[CURRENT]) held_valid[CURRENT] = 1'b0;
        move(CURRENT, PREVIOUS);
    end

    // stimulus
    int seed = 20240917;

    function automatic int pick(int low, int high);
        int value;
        value = $random(seed);
        if (value < 0) value = -value;
        return low + value % (high - low + 1);
    endfunction

    function automatic real reset_offset();
        case (pick(0, 3))
            0: return 3.0;
            1: return 6.5;
            2: return 13.0;
            default: return 16.5;
        endcase
    endfunction

    // one sample period, clk slot by slot, with an optional mode change and reset
    task automatic period(int phi1, int hold, int mode_slot, logic [1:0] next_mode,
                          int reset_slot, real reset_after, real reset_ns);
        for (int slot = 0; slot < phi1 + hold; slot++) begin
            @(negedge clk);
            if (slot == 0) input_v = pick(-8000, 8000) * 1e-4;
            sample = slot < phi1;
            if (slot == mode_slot) mode = next_mode;
            if (slot == reset_slot) fork
                begin
                    #(reset_after) rst_n = 1'b0;
                    #(reset_ns) rst_n = 1'b1;
                end
            join_none
        end
    endtask

    task automatic steady(int count, logic [1:0] applied);
        mode = applied;
        repeat (count) period(10, 20, -1, applied, -1, 0.0, 0.0);
    endtask

    task automatic disturbed(int count, bit short_rhythm);
        int phi1;
        int hold;
        int mode_slot;
        int reset_slot;

        repeat (count) begin
            phi1 = short_rhythm ? pick(1, 12) : 10;
            hold = short_rhythm ? pick(1, 24) : 20;
            mode_slot = pick(0, 2) == 0 ? pick(0, phi1 + hold - 1) : -1;
            reset_slot = pick(0, 11) == 0 ? pick(0, phi1 + hold - 1) : -1;
            period(phi1, hold, mode_slot, 2'(pick(0, 3)), reset_slot, reset_offset(),
                   (pick(0, 1) ? pick(1, 40) : pick(1, 6) * 20 + 3) + 0.25);
        end
    endtask

    // reset released 0 to 7 clk before phi1, on either side of a clk edge
    task automatic release_sweep(logic [1:0] applied);
        mode = applied;
        for (int lead = 0; lead < 8; lead++)
            for (int late = 0; late < 2; late++) begin
                period(10, 20, -1, applied, 11, 3.0, (19 - lead) * 20 - 3 + late * 10 + 2);
                period(10, 20, -1, applied, -1, 0.0, 0.0);
            end
    endtask

    // a mode change in the slot where sample rises is taken, one slot later it waits
    task automatic mode_edges();
        for (int applied = 0; applied < 4; applied++) begin
            period(10, 20, 0, 2'(applied), -1, 0.0, 0.0);
            period(10, 20, 1, 2'(3 - applied), -1, 0.0, 0.0);
            period(10, 20, -1, 2'b01, -1, 0.0, 0.0);
        end
    endtask

    initial begin
        build_prbs();

        // power-up reset with unknown inputs
        rst_n = 1'b0;
        sample = 1'bx;
        mode = 2'bxx;
        #1 watching = 1'b1;
        #94;
        sample = 1'b0;
        mode = 2'b01;
        #38.5 rst_n = 1'b1;

        // each mode alone, then changes and resets in phi1 and in hold
        steady(60, 2'b01);
        steady(60, 2'b10);
        steady(120, 2'b11);
        steady(30, 2'b00);
        steady(20, 2'b01);
        release_sweep(2'b01);
        release_sweep(2'b11);
        mode_edges();
        disturbed(300, 1'b0);
        disturbed(200, 1'b1);
        steady(40, 2'b10);
        repeat (3) @(negedge clk);

        checks++;
        if (pairs < 200) fail("de-chopped pairs", ">= 200", $sformatf("%0d", pairs));

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #5ms;
        $display("FAIL at %0.1f ns: the bench did not finish", $realtime);
        $fatal(1);
    end

endmodule
