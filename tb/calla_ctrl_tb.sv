// ------------------------------------------------------------------
// calla_ctrl_tb.sv  self-checking bench and reset test for calla_ctrl
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module calla_ctrl_tb;

    localparam real PERIOD        = 1000.0;
    localparam int  RANDOM_CYCLES = 4000;
    localparam int  REPORTED      = 12;
    localparam int  SEED          = 1871;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [2:0] code;
    logic       test_req;
    logic [2:0] sel;
    logic       tser;
    logic       tshunt;
    logic       tout;
    logic       test_on;

    calla_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .code     (code),
        .test_req (test_req),
        .sel      (sel),
        .tser     (tser),
        .tshunt   (tshunt),
        .tout     (tout),
        .test_on  (test_on)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------- results
    int    failures      = 0;
    int    reset_unknown = 0;
    int    cycle         = 0;
    int    seed          = SEED;
    string phase         = "start";

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED)
            $display("mismatch %0d at %0t, cycle %0d (%s): %s", failures, $time, cycle, phase, what);
        else if (failures == REPORTED + 1)
            $display("further mismatches are counted only");
    endtask

    // ---------------------------------------------------------------- reference model
    // The model is stepped from the requirement on every rising edge with
    // the inputs the bench drove before it. Its state is the expected
    // outputs themselves, plus the direction of a sequence in progress.
    logic [2:0] model_code;
    logic [2:0] model_sel;
    logic       model_series;
    logic       model_shunt;
    logic       model_forced;
    logic       model_leaving;
    logic       model_in_reset;
    int         model_hold;

    int entries       = 0;
    int leaves        = 0;
    int dropped_entry = 0;
    int reentries     = 0;
    int resets        = 0;
    int just_normal   = 0;

    task automatic model_reset();
        model_code     = 3'b000;
        model_sel      = 3'b000;
        model_series   = 1'b0;
        model_shunt    = 1'b1;
        model_forced   = 1'b0;
        model_leaving  = 1'b0;
        model_in_reset = 1'b1;
        model_hold     = 0;
        just_normal    = 0;
    endtask

    // reset leaves the synchroniser on the second edge after rst_n rises
    task automatic model_release();
        model_in_reset = 1'b0;
        model_hold     = 2;
    endtask

    task automatic model_step();
        if (model_in_reset)
            return;
        if (model_hold > 0) begin
            model_hold--;
            return;
        end

        if (!model_forced) begin
            if (test_req === 1'b1) begin
                model_forced  = 1'b1;
                model_shunt   = 1'b0;
                model_sel     = 3'b000;
                entries++;
                if (just_normal)
                    reentries++;
            end else begin
                model_sel = model_code;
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
            model_sel     = model_code;
            just_normal   = 1;
            leaves++;
        end

        model_code = code;
    endtask

    // ---------------------------------------------------------------- checks
    task automatic compare(input string name, input logic [2:0] got, input logic [2:0] want, input int width);
        if (got !== want) begin
            if (width == 3)
                fail($sformatf("%s %b, expected %b", name, got, want));
            else
                fail($sformatf("%s %b, expected %b", name, got[0], want[0]));
        end
    endtask

    task automatic check_invariants();
        if (!(tser === 1'b0 || tshunt === 1'b0))
            fail($sformatf("tser %b with tshunt %b", tser, tshunt));
        if (!(tser === 1'b0 || sel === 3'b000))
            fail($sformatf("tser %b with sel %b", tser, sel));
    endtask

    task automatic check_model();
        compare("sel",     sel,     model_sel,    3);
        compare("tser",    tser,    model_series, 1);
        compare("tout",    tout,    model_series, 1);
        compare("test_on", test_on, model_series, 1);
        compare("tshunt",  tshunt,  model_shunt,  1);
        check_invariants();
    endtask

    // directed expectation, written out by hand from the requirement
    task automatic expect_outputs(input logic [2:0] want_sel, input logic want_series, input logic want_shunt);
        compare("directed sel",     sel,     want_sel,    3);
        compare("directed tser",    tser,    want_series, 1);
        compare("directed tout",    tout,    want_series, 1);
        compare("directed test_on", test_on, want_series, 1);
        compare("directed tshunt",  tshunt,  want_shunt,  1);
    endtask

    function automatic int unknown_bits();
        logic [6:0] outputs;
        int         count;
        outputs = {sel, tser, tshunt, tout, test_on};
        count   = 0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    // ---------------------------------------------------------------- clocking
    // Inputs change on the falling edge, the model steps on the rising
    // edge, and outputs are compared a quarter period after it.
    task automatic tick();
        @(posedge clk);
        cycle++;
        model_step();
        #(PERIOD / 4);
        check_model();
        @(negedge clk);
    endtask

    task automatic ticks(input int count);
        repeat (count) tick();
    endtask

    // ---------------------------------------------------------------- reset
    // Called just after a falling edge. rst_n falls part way into the low
    // half period, the outputs must take their reset values at once, and
    // are counted for x or z one clock later.
    task automatic assert_reset(input int hold_cycles, input logic unknown_inputs);
        #(50.0 + ($unsigned($random(seed)) % 400));
        rst_n = 1'b0;
        model_reset();
        resets++;
        if (unknown_inputs) begin
            code     = 3'bxxx;
            test_req = 1'bx;
        end
        #1;
        expect_outputs(3'b000, 1'b0, 1'b1);
        check_invariants();

        @(posedge clk);
        cycle++;
        #(PERIOD / 4);
        reset_unknown += unknown_bits();
        expect_outputs(3'b000, 1'b0, 1'b1);
        @(negedge clk);
        ticks(hold_cycles - 1);
    endtask

    task automatic release_reset(input logic [2:0] next_code, input logic next_req);
        code     = next_code;
        test_req = next_req;
        #(50.0 + ($unsigned($random(seed)) % 400));
        rst_n = 1'b1;
        model_release();
    endtask

    // ---------------------------------------------------------------- stimulus
    logic [2:0] previous_code;

    initial begin
        // time 0: reset asserted with every other input unknown
        $timeformat(-9, 0, " ns", 0);
        phase    = "reset at time 0";
        code     = 3'bxxx;
        test_req = 1'bx;
        rst_n    = 1'b0;
        model_reset();
        resets++;
        @(posedge clk);
        cycle++;
        #(PERIOD / 4);
        reset_unknown += unknown_bits();
        expect_outputs(3'b000, 1'b0, 1'b1);
        @(negedge clk);
        ticks(2);

        // release: two edges in reset, then the code register loads
        phase = "release";
        release_reset(3'd5, 1'b0);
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
        release_reset(3'd4, 1'b1);
        tick(); expect_outputs(3'b000, 1'b0, 1'b1);
        tick(); expect_outputs(3'b000, 1'b0, 1'b1);
        tick(); expect_outputs(3'b000, 1'b0, 1'b0);
        tick(); expect_outputs(3'b000, 1'b1, 1'b0);
        test_req = 1'b0;
        ticks(4);
        expect_outputs(3'd4, 1'b0, 1'b1);

        // random code and test_req, with resets at random cycles
        phase = "random";
        begin
            int entries_before;
            int dropped_before;
            int reentries_before;
            int resets_before;
            entries_before   = entries;
            dropped_before   = dropped_entry;
            reentries_before = reentries;
            resets_before    = resets;

            for (int step = 0; step < RANDOM_CYCLES; step++) begin
                if ($unsigned($random(seed)) % 2 == 0)
                    code = 3'($random(seed));
                if ($unsigned($random(seed)) % 5 == 0)
                    test_req = ~test_req;
                if ($unsigned($random(seed)) % 250 == 0) begin
                    assert_reset(1 + $unsigned($random(seed)) % 3, 1'($random(seed)));
                    release_reset(3'($random(seed)), 1'($random(seed)));
                end
                tick();
            end

            $display("random phase: %0d cycles, %0d entries, %0d dropped during entry, %0d straight after a leave, %0d resets",
                     RANDOM_CYCLES, entries - entries_before, dropped_entry - dropped_before,
                     reentries - reentries_before, resets - resets_before);
            if (entries - entries_before < 50)
                fail("random phase entered test mode fewer than 50 times");
            if (dropped_entry == dropped_before)
                fail("random phase never dropped test_req during entry");
            if (reentries == reentries_before)
                fail("random phase never entered straight after a leave");
            if (resets - resets_before < 5)
                fail("random phase asserted reset fewer than 5 times");
        end

        $display("checked %0d cycles, %0d resets", cycle, resets);
        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
