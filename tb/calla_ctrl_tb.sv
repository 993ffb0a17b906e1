// ------------------------------------------------------------------
// calla_ctrl_tb.sv  self-checking bench and reset test for calla_ctrl
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module calla_ctrl_tb;

    localparam real PERIOD         = 1000.0;
    localparam int  RANDOM_CYCLES  = 4000;
    localparam int  SEARCH_CYCLES  = 40000;
    localparam int  REPORTED       = 12;
    localparam int  SEED           = 1871;

    // search timing as required, the RTL's defaults
    localparam int  STEP           = 32;
    localparam int  VOTES          = 64;
    localparam int  SPACING        = 2**15;
    localparam int  FAST_TRIAL     = STEP + 1;

    // vote spacing of the second instance
    localparam int  SHORT_SPACING  = 64;

    // comparator model
    // The latch resolves and its SR latch settles within CMP_DELAY of the
    // strobe's rise, inside the strobe's own cycle.
    localparam real CMP_DELAY      = 100.0;
    localparam real NEAR           = 0.01;
    localparam real PI             = 3.14159265358979;

    logic        clk          = 1'b0;
    logic        short_active = 1'b0;
    logic        rst_n;
    logic [2:0]  code;
    logic        test_req;
    logic        search;
    logic        beat;
    logic        cmp;
    wire  [13:0] main_outputs;
    wire  [13:0] short_outputs;

    // ---------------------------------------------------------------- instances
    // Both instances share every input and the reset, and only the one in
    // use is clocked and checked. short_active changes only while clk is
    // low and rst_n is asserted, so the other instance stays in reset with
    // its synchroniser cleared.
    int  spacing   = SPACING;
    wire clk_main  = clk & !short_active;
    wire clk_short = clk & short_active;

    calla_ctrl dut (
        .clk      (clk_main),
        .rst_n    (rst_n),
        .code     (code),
        .test_req (test_req),
        .search   (search),
        .beat     (beat),
        .cmp      (cmp),
        .sel      (main_outputs[13:11]),
        .half     (main_outputs[10]),
        .strobe   (main_outputs[9]),
        .tser     (main_outputs[8]),
        .tshunt   (main_outputs[7]),
        .tout     (main_outputs[6]),
        .test_on  (main_outputs[5]),
        .busy     (main_outputs[4]),
        .valid    (main_outputs[3]),
        .found    (main_outputs[2:0])
    );

    calla_ctrl #(
        .SPACING  (SHORT_SPACING)
    ) dut_short (
        .clk      (clk_short),
        .rst_n    (rst_n),
        .code     (code),
        .test_req (test_req),
        .search   (search),
        .beat     (beat),
        .cmp      (cmp),
        .sel      (short_outputs[13:11]),
        .half     (short_outputs[10]),
        .strobe   (short_outputs[9]),
        .tser     (short_outputs[8]),
        .tshunt   (short_outputs[7]),
        .tout     (short_outputs[6]),
        .test_on  (short_outputs[5]),
        .busy     (short_outputs[4]),
        .valid    (short_outputs[3]),
        .found    (short_outputs[2:0])
    );

    wire [13:0] outputs = short_active ? short_outputs : main_outputs;
    wire [2:0]  sel     = outputs[13:11];
    wire        half    = outputs[10];
    wire        strobe  = outputs[9];
    wire        tser    = outputs[8];
    wire        tshunt  = outputs[7];
    wire        tout    = outputs[6];
    wire        test_on = outputs[5];
    wire        busy    = outputs[4];
    wire        valid   = outputs[3];
    wire [2:0]  found   = outputs[2:0];

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------- results
    int      failures      = 0;
    int      reset_unknown = 0;
    int      cycle         = 0;
    int      short_cycles  = 0;
    int      seed          = SEED;
    string   phase         = "start";

    task fail(input string what);
        failures++;
        if (failures <= REPORTED)
            $display("mismatch %0d at %0t, cycle %0d (%s): %s", failures, $time, cycle, phase, what);
        else if (failures == REPORTED + 1)
            $display("further mismatches are counted only");
    endtask

    // ---------------------------------------------------------------- light
    // Light into IN in units of the sink. It is steady, a sine standing
    // for the pulse, or one level per vote window of a beat-mode search.
    typedef enum int {STEADY, SINE, PER_VOTE} shape_t;

    shape_t  light_shape    = STEADY;
    real     light_level    = 0.0;
    real     sine_mean      = 0.0;
    real     sine_amplitude = 0.0;
    real     sine_cycles    = 1.0;
    realtime light_origin   = 0.0;
    real     vote_light [0:2][0:VOTES-1];

    // length of a beat-mode trial at the spacing in use
    function int beat_trial();
        return STEP + (VOTES - 1) * spacing + 1;
    endfunction

    function real light_at(input realtime now);
        int elapsed;
        int trial;
        int vote;
        case (light_shape)
            SINE:
                return sine_mean + sine_amplitude * $sin(2.0 * PI * (now - light_origin) / (sine_cycles * PERIOD));
            PER_VOTE: begin
                elapsed = $rtoi((now - light_origin) / PERIOD + 0.5);
                trial   = elapsed / beat_trial();
                vote    = (elapsed % beat_trial() - STEP + spacing / 2) / spacing;
                if (trial > 2) trial = 2;
                if (vote < 0) vote = 0;
                if (vote > VOTES - 1) vote = VOTES - 1;
                return vote_light[trial][vote];
            end
            default:
                return light_level;
        endcase
    endfunction

    // ---------------------------------------------------------------- comparator
    // OUT falls below VCM when the light exceeds the sink's c - 1/2 units,
    // read from the controller's own sel and half. The SR latch holds its
    // decision until the next strobe.
    always @(posedge strobe) begin
        real threshold;
        logic decision;
        if (strobe === 1'b1) begin
            threshold = real'(sel) + (half === 1'b1 ? 0.5 : 0.0);
            decision  = light_at($realtime) > threshold;
            #(CMP_DELAY);
            cmp = decision;
        end
    end

    // ---------------------------------------------------------------- reference model
    // The model is stepped from the requirement on every rising edge with
    // the inputs the bench drove before it. Its state is the expected
    // outputs themselves, plus the direction of a sequence in progress and
    // the progress of a search.
    wire  [5:0] inputs = {code, test_req, search, beat};

    logic [2:0] model_code;
    logic [2:0] model_sel;
    logic       model_series;
    logic       model_shunt;
    logic       model_forced;
    logic       model_leaving;
    logic       model_in_reset;
    int         model_hold;

    logic       model_busy;
    logic       model_valid;
    logic [2:0] model_found;
    logic       model_half;
    logic       model_strobe;
    logic       model_search_held;
    logic       model_pending;
    logic       model_beat;
    int         model_bit;
    logic [2:0] model_kept;
    int         model_votes;
    int         model_trial_start;
    int         model_due;
    int         model_strobes;
    int         model_ayes;
    logic       model_vote;
    logic       model_in_reset_edge = 1'b0;

    // While a search waits for its next strobe, an edge whose inputs match
    // the edge before changes none of the model's state, so tick skips the
    // step on such edges until the strobe is due.
    logic       model_quiet  = 1'b0;
    logic [5:0] model_inputs;

    int entries       = 0;
    int leaves        = 0;
    int dropped_entry = 0;
    int reentries     = 0;
    int resets        = 0;
    int just_normal   = 0;

    int searches      = 0;
    int completed     = 0;
    int abandoned     = 0;
    int beat_searches = 0;
    int served_late   = 0;
    int after_test    = 0;
    int after_reset   = 0;
    int strobes_seen  = 0;
    int results_seen  = 0;

    task model_reset();
        model_code        = 3'b000;
        model_sel         = 3'b000;
        model_series      = 1'b0;
        model_shunt       = 1'b1;
        model_forced      = 1'b0;
        model_leaving     = 1'b0;
        model_in_reset    = 1'b1;
        model_hold        = 0;
        just_normal       = 0;
        model_busy        = 1'b0;
        model_valid       = 1'b0;
        model_found       = 3'b000;
        model_half        = 1'b0;
        model_strobe      = 1'b0;
        model_search_held = 1'b0;
        model_pending     = 1'b0;
        model_quiet       = 1'b0;
    endtask

    // reset leaves the synchroniser on the second edge after rst_n rises
    task model_release();
        model_in_reset = 1'b0;
        model_hold     = 2;
    endtask

    function logic [2:0] model_trial();
        return model_kept | (3'b001 << model_bit);
    endfunction

    // test_req drops a search in progress and its result
    task model_abandon();
        if (model_busy) begin
            model_valid = 1'b0;
            abandoned++;
        end
        model_busy    = 1'b0;
        model_half    = 1'b0;
        model_strobe  = 1'b0;
        model_pending = 1'b0;
    endtask

    task model_begin_trial();
        model_trial_start = cycle;
        model_due         = cycle + STEP;
        model_strobes     = 0;
        model_ayes        = 0;
    endtask

    // An edge that ends in normal mode. A search starts on a rise of
    // search, on search high as normal mode begins (first_edge), or on a
    // rise held from the search before.
    task model_normal(input logic first_edge);
        logic requested;

        requested         = (search === 1'b1) && (first_edge || !model_search_held);
        model_search_held = (search === 1'b1);

        if (model_busy) begin
            if (requested)
                model_pending = 1'b1;
            if (model_strobe) begin
                model_strobe = 1'b0;
                model_strobes++;
                model_ayes += model_vote;
                if (model_strobes < model_votes) begin
                    model_due = model_trial_start + STEP + model_strobes * spacing;
                end else begin
                    if (2 * model_ayes > model_votes)
                        model_kept = model_trial();
                    if (model_bit == 0) begin
                        model_busy   = 1'b0;
                        model_half   = 1'b0;
                        model_valid  = 1'b1;
                        model_found  = model_kept;
                        completed++;
                        results_seen |= 1 << model_kept;
                    end else begin
                        model_bit--;
                        model_begin_trial();
                    end
                end
            end else if (cycle == model_due) begin
                model_strobe = 1'b1;
                model_vote   = light_at($realtime) > real'(model_trial()) - 0.5;
                strobes_seen++;
            end
        end else if (requested || model_pending) begin
            if (!requested)
                served_late++;
            else if (first_edge && model_in_reset_edge)
                after_reset++;
            else if (first_edge)
                after_test++;
            model_busy    = 1'b1;
            model_half    = 1'b1;
            model_valid   = 1'b0;
            model_pending = 1'b0;
            model_beat    = (beat === 1'b1);
            model_votes   = model_beat ? VOTES : 1;
            model_bit     = 2;
            model_kept    = 3'b000;
            model_begin_trial();
            searches++;
            if (model_beat)
                beat_searches++;
        end

        if (model_busy)
            model_sel = model_trial() - 3'b001;
        else if (search === 1'b1 && model_valid)
            model_sel = model_found;
        else
            model_sel = model_code;
    endtask

    task model_step();
        if (model_in_reset)
            return;
        if (model_hold > 0) begin
            model_hold--;
            model_in_reset_edge = (model_hold == 0);
            return;
        end

        model_inputs = inputs;
        if (!model_forced) begin
            if (test_req === 1'b1) begin
                model_forced      = 1'b1;
                model_shunt       = 1'b0;
                model_sel         = 3'b000;
                model_search_held = 1'b0;
                model_abandon();
                entries++;
                if (just_normal)
                    reentries++;
            end else begin
                model_normal(model_in_reset_edge);
            end
            just_normal = 0;
        end else if (!model_leaving && !model_series) begin
            model_series = 1'b1;
            if (test_req !== 1'b1)
                dropped_entry++;
        end else if (model_series) begin
            if (test_req !== 1'b1) begin
                model_series  = 1'b0;
                model_leaving = 1'b1;
            end
        end else if (!model_shunt) begin
            model_shunt = 1'b1;
        end else begin
            model_forced  = 1'b0;
            model_leaving = 1'b0;
            just_normal   = 1;
            leaves++;
            model_normal(1'b1);
        end

        model_in_reset_edge = 1'b0;
        model_code          = code;
        model_quiet         = model_busy && !model_strobe && !model_forced && !just_normal;
    endtask

    // ---------------------------------------------------------------- checks
    task compare(input string name, input logic [2:0] got, input logic [2:0] want, input int width);
        if (got !== want) begin
            if (width == 3)
                fail($sformatf("%s %b, expected %b", name, got, want));
            else
                fail($sformatf("%s %b, expected %b", name, got[0], want[0]));
        end
    endtask

    task check_invariants();
        if (!(tser === 1'b0 || tshunt === 1'b0))
            fail($sformatf("tser %b with tshunt %b", tser, tshunt));
        if (!(tser === 1'b0 || sel === 3'b000))
            fail($sformatf("tser %b with sel %b", tser, sel));
        if (!(strobe === 1'b0 || (busy === 1'b1 && half === 1'b1)))
            fail($sformatf("strobe %b with busy %b and half %b", strobe, busy, half));
        if (!(busy === 1'b0 || (valid === 1'b0 && tshunt === 1'b1)))
            fail($sformatf("busy %b with valid %b and tshunt %b", busy, valid, tshunt));
    endtask

    // expected outputs in the order of the outputs vector
    wire [13:0] expected = {model_sel, model_half, model_strobe, model_series, model_shunt,
                            model_series, model_series, model_busy, model_valid, model_found};

    wire invariants_hold = (tser === 1'b0 || tshunt === 1'b0)
                        && (tser === 1'b0 || sel === 3'b000)
                        && (strobe === 1'b0 || (busy === 1'b1 && half === 1'b1))
                        && (busy === 1'b0 || (valid === 1'b0 && tshunt === 1'b1));

    // each output and invariant on its own, to name what failed
    task check_model();
        compare("sel",     sel,     model_sel,    3);
        compare("tser",    tser,    model_series, 1);
        compare("tout",    tout,    model_series, 1);
        compare("test_on", test_on, model_series, 1);
        compare("tshunt",  tshunt,  model_shunt,  1);
        compare("half",    half,    model_half,   1);
        compare("strobe",  strobe,  model_strobe, 1);
        compare("busy",    busy,    model_busy,   1);
        compare("valid",   valid,   model_valid,  1);
        compare("found",   found,   model_found,  3);
        check_invariants();
    endtask

    // directed expectation, written out from the requirement
    task expect_outputs(input logic [2:0] want_sel, input logic want_series, input logic want_shunt);
        compare("directed sel",     sel,     want_sel,    3);
        compare("directed tser",    tser,    want_series, 1);
        compare("directed tout",    tout,    want_series, 1);
        compare("directed test_on", test_on, want_series, 1);
        compare("directed tshunt",  tshunt,  want_shunt,  1);
    endtask

    task expect_search(input logic want_busy, input logic want_valid, input logic [2:0] want_found);
        compare("directed busy",  busy,  want_busy,  1);
        compare("directed half",  half,  want_busy,  1);
        compare("directed valid", valid, want_valid, 1);
        compare("directed found", found, want_found, 3);
        if (!want_busy)
            compare("directed strobe", strobe, 1'b0, 1);
    endtask

    function int unknown_bits();
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < 14; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    // ---------------------------------------------------------------- clocking
    // Inputs change on the falling edge and the model steps on the rising
    // edge. On the falling edge, before the inputs move, all outputs are
    // compared as one vector and the invariants as one flag, and only a
    // mismatch goes through the named checks.
    task tick();
        @(posedge clk);
        cycle++;
        if (!model_quiet || cycle == model_due || inputs !== model_inputs)
            model_step();
        @(negedge clk);
        if (outputs !== expected || !invariants_hold)
            check_model();
    endtask

    // time of the last rising edge, straight after a tick
    function realtime last_edge();
        return $realtime - PERIOD / 2;
    endfunction

    task ticks(input int count);
        repeat (count) tick();
    endtask

    // ---------------------------------------------------------------- reset
    // Called just after a falling edge. rst_n falls part way into the low
    // half period, the outputs must take their reset values at once, and
    // are counted for x or z one clock later.
    task assert_reset(input int hold_cycles, input logic unknown_inputs);
        #(50.0 + ($unsigned($random(seed)) % 400));
        rst_n = 1'b0;
        model_reset();
        resets++;
        if (unknown_inputs) begin
            code     = 3'bxxx;
            test_req = 1'bx;
            search   = 1'bx;
            beat     = 1'bx;
            cmp      = 1'bx;
        end
        #1;
        expect_outputs(3'b000, 1'b0, 1'b1);
        expect_search(1'b0, 1'b0, 3'b000);
        check_invariants();

        @(posedge clk);
        cycle++;
        #(PERIOD / 4);
        reset_unknown += unknown_bits();
        expect_outputs(3'b000, 1'b0, 1'b1);
        expect_search(1'b0, 1'b0, 3'b000);
        @(negedge clk);
        ticks(hold_cycles - 1);
    endtask

    task release_reset(input logic [2:0] next_code, input logic next_req,
                       input logic next_search, input logic next_beat);
        code     = next_code;
        test_req = next_req;
        search   = next_search;
        beat     = next_beat;
        #(50.0 + ($unsigned($random(seed)) % 400));
        rst_n = 1'b1;
        model_release();
    endtask

    // ---------------------------------------------------------------- instance in use
    // Called in reset, just after a falling edge. The instance taken into
    // use has been in reset with no clock, so its outputs must already
    // hold their reset values.
    int short_first = 0;

    task use_instance(input logic to_short);
        if (to_short)
            short_first = cycle;
        else
            short_cycles += cycle - short_first;
        short_active = to_short;
        spacing      = to_short ? SHORT_SPACING : SPACING;
        #1;
        reset_unknown += unknown_bits();
        expect_outputs(3'b000, 1'b0, 1'b1);
        expect_search(1'b0, 1'b0, 3'b000);
    endtask

    // ---------------------------------------------------------------- search timing
    // Runs one search from its first trial code to its end with search
    // held, checks each strobe's cycle and the length written out from
    // the requirement, then the result on found and sel.
    task expect_full_search(input logic beat_mode, input logic [2:0] want);
        int trial_cycles;
        int votes_per_trial;
        int longest;
        int elapsed;
        int strobe_count;
        int due;

        trial_cycles    = beat_mode ? beat_trial() : FAST_TRIAL;
        votes_per_trial = beat_mode ? VOTES : 1;
        longest         = 3 * trial_cycles;
        compare("first trial sel", sel, 3'd3, 3);
        expect_search(1'b1, 1'b0, found);

        elapsed      = 0;
        strobe_count = 0;
        while (busy === 1'b1 && elapsed <= longest) begin
            tick();
            elapsed++;
            if (strobe === 1'b1) begin
                due = (strobe_count / votes_per_trial) * trial_cycles + STEP
                    + (strobe_count % votes_per_trial) * spacing;
                if (elapsed != due)
                    fail($sformatf("strobe %0d at cycle %0d of the search, expected %0d", strobe_count, elapsed, due));
                strobe_count++;
            end
        end

        if (elapsed != 3 * trial_cycles)
            fail($sformatf("search took %0d cycles, expected %0d", elapsed, 3 * trial_cycles));
        if (strobe_count != 3 * votes_per_trial)
            fail($sformatf("search made %0d strobes, expected %0d", strobe_count, 3 * votes_per_trial));
        expect_search(1'b0, 1'b1, want);
        if (search === 1'b1)
            compare("sel on found", sel, want, 3);
    endtask

    // raises search at the falling edge, starts on the next rising edge
    task fast_search(input real level, input logic [2:0] want);
        light_shape = STEADY;
        light_level = level;
        search      = 1'b1;
        beat        = 1'b0;
        tick();
        expect_full_search(1'b0, want);
        search = 1'b0;
        tick();
    endtask

    // ---------------------------------------------------------------- stimulus
    logic [2:0] previous_code;

    initial begin
        // time 0: reset asserted with every other input unknown
        $timeformat(-9, 0, " ns", 0);
        phase    = "reset at time 0";
        code     = 3'bxxx;
        test_req = 1'bx;
        search   = 1'bx;
        beat     = 1'bx;
        cmp      = 1'bx;
        rst_n    = 1'b0;
        model_reset();
        resets++;
        @(posedge clk);
        cycle++;
        #(PERIOD / 4);
        reset_unknown += unknown_bits();
        expect_outputs(3'b000, 1'b0, 1'b1);
        expect_search(1'b0, 1'b0, 3'b000);
        @(negedge clk);
        ticks(2);

        // release: two edges in reset, then the code register loads
        phase = "release";
        release_reset(3'd5, 1'b0, 1'b0, 1'b0);
        tick(); expect_outputs(3'b000, 1'b0, 1'b1);
        tick(); expect_outputs(3'b000, 1'b0, 1'b1);
        tick(); expect_outputs(3'b000, 1'b0, 1'b1);
        tick(); expect_outputs(3'd5,   1'b0, 1'b1);

        // sel follows the code register on the next edge
        phase = "code following";
        previous_code = 3'd5;
        for (int step = 0; step < 16; step++) begin
            code = 3'(step * 3 + 1);
            tick();
            expect_outputs(previous_code, 1'b0, 1'b1);
            previous_code = code;
        end
        tick(); expect_outputs(previous_code, 1'b0, 1'b1);

        // entry from code 7
        phase = "entry";
        code = 3'd7;
        ticks(2);
        expect_outputs(3'd7, 1'b0, 1'b1);
        test_req = 1'b1;
        tick(); expect_outputs(3'b000, 1'b0, 1'b0);
        tick(); expect_outputs(3'b000, 1'b1, 1'b0);

        // held: sel stays at 000 while the code moves
        phase = "test_req held";
        for (int step = 0; step < 20; step++) begin
            code = 3'(step);
            tick();
            expect_outputs(3'b000, 1'b1, 1'b0);
        end

        // leave: series opens, then the shunt closes, then sel returns
        phase = "leave";
        code     = 3'd6;
        test_req = 1'b0;
        tick(); expect_outputs(3'b000, 1'b0, 1'b0);
        tick(); expect_outputs(3'b000, 1'b0, 1'b1);
        tick(); expect_outputs(3'd6,   1'b0, 1'b1);
        tick(); expect_outputs(3'd6,   1'b0, 1'b1);

        // test_req dropped during entry: entry completes, then leaves
        phase = "dropped during entry";
        code     = 3'd3;
        ticks(2);
        test_req = 1'b1;
        tick(); expect_outputs(3'b000, 1'b0, 1'b0);
        test_req = 1'b0;
        tick(); expect_outputs(3'b000, 1'b1, 1'b0);
        tick(); expect_outputs(3'b000, 1'b0, 1'b0);
        tick(); expect_outputs(3'b000, 1'b0, 1'b1);
        tick(); expect_outputs(3'd3,   1'b0, 1'b1);

        // back to back: a request raised during the leave waits for normal mode
        phase = "back to back";
        code     = 3'd2;
        ticks(2);
        test_req = 1'b1;
        ticks(4);
        expect_outputs(3'b000, 1'b1, 1'b0);
        test_req = 1'b0;
        tick(); expect_outputs(3'b000, 1'b0, 1'b0);
        test_req = 1'b1;
        tick(); expect_outputs(3'b000, 1'b0, 1'b1);
        tick(); expect_outputs(3'd2,   1'b0, 1'b1);
        tick(); expect_outputs(3'b000, 1'b0, 1'b0);
        tick(); expect_outputs(3'b000, 1'b1, 1'b0);

        // request toggled on every edge
        phase = "toggled request";
        for (int step = 0; step < 24; step++) begin
            test_req = ~test_req;
            code     = 3'(7 - step);
            tick();
        end
        test_req = 1'b0;
        ticks(6);
        expect_outputs(code, 1'b0, 1'b1);

        // reset in test mode opens the path at once
        phase = "reset in test mode";
        test_req = 1'b1;
        ticks(3);
        expect_outputs(3'b000, 1'b1, 1'b0);
        assert_reset(2, 1'b0);
        release_reset(3'd4, 1'b1, 1'b0, 1'b0);
        tick(); expect_outputs(3'b000, 1'b0, 1'b1);
        tick(); expect_outputs(3'b000, 1'b0, 1'b1);
        tick(); expect_outputs(3'b000, 1'b0, 1'b0);
        tick(); expect_outputs(3'b000, 1'b1, 1'b0);
        test_req = 1'b0;
        ticks(4);
        expect_outputs(3'd4, 1'b0, 1'b1);

        // ------------------------------------------------------------ fast search
        // every threshold from both sides, dark and above full scale
        phase = "thresholds";
        code  = 3'd6;
        ticks(2);
        for (int level = 0; level < 7; level++) begin
            fast_search(level + 0.5 - NEAR, 3'(level));
            compare("sel back on the code", sel, 3'd6, 3);
            fast_search(level + 0.5 + NEAR, 3'(level + 1));
        end
        fast_search(0.0, 3'd0);
        fast_search(9.0, 3'd7);

        // sel takes found while search is high, and the code once it falls
        phase = "sel on found";
        light_level = 2.2;
        search      = 1'b1;
        tick();
        expect_full_search(1'b0, 3'd2);
        for (int step = 0; step < 8; step++) begin
            code = 3'(step);
            tick();
            expect_outputs(3'd2, 1'b0, 1'b1);
            expect_search(1'b0, 1'b1, 3'd2);
        end
        search = 1'b0;
        code   = 3'd5;
        tick(); expect_outputs(3'd7, 1'b0, 1'b1);
        tick(); expect_outputs(3'd5, 1'b0, 1'b1);
        expect_search(1'b0, 1'b1, 3'd2);

        // a new search clears valid as it starts
        phase = "valid cleared";
        light_level = 4.8;
        search      = 1'b1;
        tick();
        expect_search(1'b1, 1'b0, 3'd2);
        compare("first trial sel", sel, 3'd3, 3);

        // search falls mid-search: the search runs to its end
        phase = "search dropped";
        ticks(10);
        search = 1'b0;
        ticks(3 * FAST_TRIAL - 11);
        expect_search(1'b1, 1'b0, 3'd2);
        tick();
        expect_search(1'b0, 1'b1, 3'd5);
        expect_outputs(3'd5, 1'b0, 1'b1);
        code = 3'd1;
        ticks(2);
        expect_outputs(3'd1, 1'b0, 1'b1);

        // search lowered and raised mid-search: a second search follows
        phase = "raised again";
        light_level = 6.1;
        search      = 1'b1;
        tick();
        ticks(40);
        search = 1'b0;
        tick();
        search = 1'b1;
        ticks(3 * FAST_TRIAL - 42);
        expect_search(1'b1, 1'b0, 3'd5);
        tick();
        expect_search(1'b0, 1'b1, 3'd6);
        compare("sel on found", sel, 3'd6, 3);
        light_level = 1.4;
        tick();
        expect_search(1'b1, 1'b0, 3'd6);
        expect_full_search(1'b0, 3'd1);
        search = 1'b0;
        ticks(2);

        // ------------------------------------------------------------ lost searches
        // test_req mid-search with search held: the search is dropped, test
        // mode runs as ever, and a new search starts as normal mode returns
        phase = "test_req mid-search";
        code        = 3'd7;
        light_level = 3.7;
        search      = 1'b1;
        ticks(40);
        expect_search(1'b1, 1'b0, 3'd1);
        test_req = 1'b1;
        tick(); expect_outputs(3'b000, 1'b0, 1'b0); expect_search(1'b0, 1'b0, 3'd1);
        tick(); expect_outputs(3'b000, 1'b1, 1'b0); expect_search(1'b0, 1'b0, 3'd1);
        ticks(10);
        test_req = 1'b0;
        tick(); expect_outputs(3'b000, 1'b0, 1'b0); expect_search(1'b0, 1'b0, 3'd1);
        tick(); expect_outputs(3'b000, 1'b0, 1'b1); expect_search(1'b0, 1'b0, 3'd1);
        tick();
        expect_full_search(1'b0, 3'd4);

        // test_req on the edge that would take the strobe's vote
        phase = "test_req at a strobe";
        search = 1'b0;
        tick();
        search = 1'b1;
        tick();
        ticks(STEP);
        compare("strobe", strobe, 1'b1, 1);
        test_req = 1'b1;
        tick(); expect_outputs(3'b000, 1'b0, 1'b0); expect_search(1'b0, 1'b0, 3'd4);
        search = 1'b0;
        tick();
        test_req = 1'b0;
        ticks(3);
        expect_outputs(3'd7, 1'b0, 1'b1);
        expect_search(1'b0, 1'b0, 3'd4);
        ticks(FAST_TRIAL * 3);
        expect_search(1'b0, 1'b0, 3'd4);

        // search rising during the exit from test mode
        phase = "search during exit";
        test_req = 1'b1;
        ticks(4);
        test_req = 1'b0;
        tick(); expect_outputs(3'b000, 1'b0, 1'b0);
        light_level = 0.6;
        search      = 1'b1;
        tick(); expect_outputs(3'b000, 1'b0, 1'b1); expect_search(1'b0, 1'b0, 3'd4);
        tick();
        expect_full_search(1'b0, 3'd1);

        // search held through a reset: valid falls at once, the search runs
        // on the first edge out of the synchroniser
        phase = "search through reset";
        ticks(3);
        expect_search(1'b0, 1'b1, 3'd1);
        assert_reset(3, 1'b0);
        release_reset(3'd7, 1'b0, 1'b1, 1'b0);
        light_level = 5.2;
        tick(); expect_search(1'b0, 1'b0, 3'd0);
        tick(); expect_search(1'b0, 1'b0, 3'd0);
        tick();
        expect_full_search(1'b0, 3'd5);
        search = 1'b0;
        ticks(2);

        // ------------------------------------------------------------ beat mode
        // A sine of one unit peak about 3.3 units, 60 beats a minute. A
        // single strobe on the peak reads 4, the majority reads 3.
        phase = "beat mode, sine";
        light_shape    = SINE;
        sine_mean      = 3.3;
        sine_amplitude = 1.0;
        sine_cycles    = 1.0e6;
        light_origin   = last_edge() + PERIOD * (1 + STEP - 1.0e6 / 4.0);
        search = 1'b1;
        beat   = 1'b0;
        tick();
        expect_full_search(1'b0, 3'd4);
        search = 1'b0;
        tick();
        search = 1'b1;
        beat   = 1'b1;
        tick();
        light_origin = last_edge();
        beat         = 1'b0;
        expect_full_search(1'b1, 3'd3);
        search = 1'b0;
        tick();

        // One level per vote: a tie of 32 drops bit 2, 33 keeps bit 1 and
        // 31 drops bit 0, so only the strict majority gives 2. The second
        // instance runs this search with its votes SHORT_SPACING apart.
        phase = "beat mode, vote count";
        assert_reset(2, 1'b0);
        use_instance(1'b1);
        release_reset(3'd0, 1'b0, 1'b0, 1'b0);
        ticks(3);
        expect_outputs(3'b000, 1'b0, 1'b1);
        for (int vote = 0; vote < VOTES; vote++) begin
            vote_light[0][vote] = (vote % 2 == 0) ? 3.6 : 3.4;
            vote_light[1][vote] = (vote % 2 == 0 || vote == 1) ? 3.4 : 1.4;
            vote_light[2][vote] = (vote % 2 == 0 && vote != 0) ? 3.4 : 1.4;
        end
        light_shape = PER_VOTE;
        search      = 1'b1;
        beat        = 1'b1;
        tick();
        light_origin = last_edge();
        expect_full_search(1'b1, 3'd2);
        search = 1'b0;
        beat   = 1'b0;
        light_shape = STEADY;
        ticks(2);

        phase = "back to the main instance";
        assert_reset(2, 1'b0);
        use_instance(1'b0);
        release_reset(3'd0, 1'b0, 1'b0, 1'b0);
        ticks(3);
        expect_outputs(3'b000, 1'b0, 1'b1);

        // ------------------------------------------------------------ random
        // code and test_req, with resets at random cycles
        phase = "random";
        begin
            int entries_before;
            int dropped_before;
            int reentries_before;
            int resets_before;
            int searches_before;
            int abandoned_before;
            entries_before   = entries;
            dropped_before   = dropped_entry;
            reentries_before = reentries;
            resets_before    = resets;
            searches_before  = searches;
            abandoned_before = abandoned;

            for (int step = 0; step < RANDOM_CYCLES; step++) begin
                if ($unsigned($random(seed)) % 2 == 0)
                    code = 3'($random(seed));
                if ($unsigned($random(seed)) % 5 == 0)
                    test_req = ~test_req;
                if ($unsigned($random(seed)) % 7 == 0)
                    search = ~search;
                if ($unsigned($random(seed)) % 3 == 0)
                    beat = 1'($random(seed));
                if ($unsigned($random(seed)) % 9 == 0)
                    light_level = ($unsigned($random(seed)) % 800) / 100.0;
                if ($unsigned($random(seed)) % 250 == 0) begin
                    assert_reset(1 + $unsigned($random(seed)) % 3, 1'($random(seed)));
                    release_reset(3'($random(seed)), 1'($random(seed)), 1'($random(seed)), 1'($random(seed)));
                end
                tick();
            end

            $display("random phase: %0d cycles, %0d entries, %0d dropped during entry, %0d straight after a leave, %0d resets, %0d searches, %0d abandoned",
                     RANDOM_CYCLES, entries - entries_before, dropped_entry - dropped_before,
                     reentries - reentries_before, resets - resets_before,
                     searches - searches_before, abandoned - abandoned_before);
            if (entries - entries_before < 50)
                fail("random phase entered test mode fewer than 50 times");
            if (dropped_entry == dropped_before)
                fail("random phase never dropped test_req during entry");
            if (reentries == reentries_before)
                fail("random phase never entered straight after a leave");
            if (resets - resets_before < 5)
                fail("random phase asserted reset fewer than 5 times");
            if (abandoned - abandoned_before < 20)
                fail("random phase abandoned fewer than 20 searches");
        end

        // searches with test mode and reset rare, so most of them complete
        phase = "random searches";
        test_req = 1'b0;
        ticks(6);
        begin
            int searches_before;
            int completed_before;
            int abandoned_before;
            int late_before;
            int after_test_before;
            int after_reset_before;
            int beat_before;
            searches_before    = searches;
            completed_before   = completed;
            abandoned_before   = abandoned;
            late_before        = served_late;
            after_test_before  = after_test;
            after_reset_before = after_reset;
            beat_before        = beat_searches;
            results_seen       = 0;

            for (int step = 0; step < SEARCH_CYCLES; step++) begin
                if ($unsigned($random(seed)) % 3 == 0)
                    code = 3'($random(seed));
                if ($unsigned($random(seed)) % 400 == 0)
                    test_req = 1'b1;
                else if ($unsigned($random(seed)) % 8 == 0)
                    test_req = 1'b0;
                if ($unsigned($random(seed)) % 45 == 0)
                    search = ~search;
                beat = ($unsigned($random(seed)) % 20 == 0);
                if ($unsigned($random(seed)) % 30 == 0)
                    light_level = ($unsigned($random(seed)) % 900) / 100.0;
                if ($unsigned($random(seed)) % 2500 == 0) begin
                    assert_reset(1 + $unsigned($random(seed)) % 3, 1'($random(seed)));
                    release_reset(3'($random(seed)), 1'b0, 1'($random(seed)), 1'b0);
                end
                tick();
            end

            $display("random searches: %0d cycles, %0d searches, %0d completed, %0d abandoned, %0d in beat mode, %0d held through a search, %0d on leaving test mode, %0d on leaving reset, results %b",
                     SEARCH_CYCLES, searches - searches_before, completed - completed_before,
                     abandoned - abandoned_before, beat_searches - beat_before,
                     served_late - late_before, after_test - after_test_before,
                     after_reset - after_reset_before, 8'(results_seen));
            if (completed - completed_before < 100)
                fail("random searches completed fewer than 100 searches");
            if (abandoned - abandoned_before < 10)
                fail("random searches abandoned fewer than 10 searches");
            if (beat_searches == beat_before)
                fail("random searches never started in beat mode");
            if (served_late == late_before)
                fail("random searches never held a request through a search");
            if (after_test == after_test_before)
                fail("random searches never started on leaving test mode");
            if (after_reset == after_reset_before)
                fail("random searches never started on leaving reset");
            if (results_seen != 8'hff)
                fail("random searches did not return every code");
        end

        $display("checked %0d cycles, %0d of them on the instance with spacing %0d, %0d resets, %0d searches, %0d strobes",
                 cycle, short_cycles, SHORT_SPACING, resets, searches, strobes_seen);
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
