`timescale 1ns / 1ps

// Sign convention of the column model: the offset (mV, referred to the input) is the latch's
// pull towards a one at zero input. An untrimmed latch with a positive offset reads one at zero
// input, and a code whose shift equals the offset cancels it. A code's shift is positive on the
// positive bank (trim[4] low, units on sa) and negative on the negative bank, so the model reads
// one exactly when the offset exceeds the shift of the code in use. In trim mode the half unit
// against the bank in use moves the shift by about half a step towards the other sign, so that
// +0 reads one above minus half a step and -0 reads one above plus half a step.

module trim_sar_tb;

    localparam real PERIOD = 20.0;
    localparam real DONE_DELAY = 6.0;
    // the search's default count of reads a decision, five decisions a search
    localparam int READS = 15;
    localparam int ACCESSES = 5 * READS;
    localparam int WAIT_CYCLES = ACCESSES + 11;
    localparam int RESET_EVERY = 97;

    // trim_range figures of the CI run of 2026-12-21 (signoff run of signoff/meabit.toml on a
    // clean clone, sense core extracted), in mV at tt, ss_cold, ff_hot, sf_hot and fs_cold
    localparam int CORNERS = 5;
    real corner_range [CORNERS] = '{66.6, 59.54, 76.9, 62.7, 70.9};

    localparam int SWEEP = 7;
    localparam int SETS = CORNERS + SWEEP;

    // input-referred noise of the latch in mV rms: none, the .noise estimate of 0.686 mV at tt
    // (signoff sim signoff/meabit.toml trim_noise --corner tt, 2026-12-21, sense core extracted),
    // the 0.8 mV that the trim bench adds, and beyond
    localparam int NOISE_LEVELS = 4;
    real noise_levels [NOISE_LEVELS] = '{0.0, 0.686, 0.8, 1.0};
    // a die farther than this many rms from a decision point must take its side
    localparam real NOISE_MARGIN = 2.5;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic dout = 1'b0;
    logic tm;
    logic [4:0] trim;
    logic [4:0] fuse;
    logic valid;

    trim_sar dut (
        .clk(clk), .rst_n(rst_n), .start(start), .dout(dout),
        .tm(tm), .trim(trim), .fuse(fuse), .valid(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // column model
    real step_positive, step_negative;
    real weight_positive [4];
    real weight_negative [4];
    real half_on_sab, half_on_sa;
    real offset;
    real noise_rms;
    int noise_seed = 20261222;

    function automatic real noise();
        return noise_rms * $dist_normal(noise_seed, 0, 100000) / 100000.0;
    endfunction

    function automatic real bank_shift(input logic [4:0] code, input logic trim_mode);
        real units;
        units = 0.0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (code[bit_index])
                units += code[4] ? weight_negative[bit_index] : weight_positive[bit_index];
        if (!code[4])
            return units * step_positive - (trim_mode ? half_on_sab : 0.0);
        return -units * step_negative + (trim_mode ? half_on_sa : 0.0);
    endfunction

    // the decision is taken as the access starts with the code then on the pins, and reaches
    // dout when done rises; tm passes the column's hold latch while clk is low
    logic access_mode;
    logic [4:0] access_code;

    always @(posedge clk) begin
        access_mode = tm;
        access_code = trim;
        #(DONE_DELAY) dout = offset + noise() > bank_shift(access_code, access_mode);
    end

    // codes in signed order, index 0 to 30 for -15 to +15, where +0 and -0 both stand at 15
    real shift_of [31];

    function automatic logic [4:0] code_of(input int value);
        return value < 0 ? {1'b1, 4'(-value)} : {1'b0, 4'(value)};
    endfunction

    function automatic int value_of(input logic [4:0] code);
        return code[4] ? -int'(code[3:0]) : int'(code[3:0]);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real larger(input real first, input real second);
        return first > second ? first : second;
    endfunction

    // half-width of the band about the midpoint of codes low and low + 1 where the half unit's
    // own error and the noise let either code be the search's answer, so that the residual is
    // at most half the gap and the band
    function automatic real band_of(input int low);
        real gap, half_error;
        gap = shift_of[low + 16] - shift_of[low + 15];
        if (low >= 0) half_error = magnitude(half_on_sab - gap / 2);
        else if (low <= -2) half_error = magnitude(half_on_sa - gap / 2);
        else half_error = larger(magnitude(half_on_sab - gap / 2), magnitude(half_on_sa - gap / 2));
        return half_error + NOISE_MARGIN * noise_rms;
    endfunction

    function automatic int nearest_value(input real target);
        int best;
        best = -15;
        for (int value = -14; value <= 15; value++)
            if (magnitude(shift_of[value + 15] - target) < magnitude(shift_of[best + 15] - target))
                best = value;
        return best;
    endfunction

    // bank errors
    int seed = 20261221;

    function automatic real spread(input real percent);
        return percent / 100.0 * (($random(seed) % 10001) / 10000.0);
    endfunction

    task automatic draw_banks(input real step);
        step_positive = step;
        step_negative = step * (1.0 + spread(5.0));
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            weight_positive[bit_index] = (1 << bit_index) * (1.0 + spread(3.0));
            weight_negative[bit_index] = (1 << bit_index) * (1.0 + spread(3.0));
        end
        half_on_sab = 0.5 * step_positive * (1.0 + spread(8.0));
        half_on_sa = 0.5 * step_negative * (1.0 + spread(8.0));
        for (int value = -15; value <= 15; value++)
            shift_of[value + 15] = bank_shift(code_of(value), 1'b0);
    endtask

    // results
    int cases = 0;
    int ambiguous = 0;
    int failures = 0;
    int set_index;

    task automatic fail(input string reason);
        failures++;
        $display("failure: case %0d set %0d step %.3f mV noise %.3f mV offset %.3f mV trim %b fuse %b: %s",
                 cases, set_index, step_positive, noise_rms, offset, trim, fuse, reason);
    endtask

    task automatic pulse_reset();
        #(PERIOD * 0.3) rst_n = 1'b0;
        #(PERIOD * 0.4);
        if (tm !== 1'b0 || trim !== 5'b00000 || fuse !== 5'b00000 || valid !== 1'b0)
            fail("outputs not cleared by reset");
        repeat (2) @(posedge clk);
        #(PERIOD * 0.2) rst_n = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    task automatic search(input real target);
        int accesses, after, cycles;
        logic [4:0] expected;
        int found, nearest, low;

        offset = target;
        cases++;
        accesses = 0;
        after = 0;

        // the test pin changes away from either clock edge, as from a tester
        @(posedge clk);
        #(PERIOD * (0.15 + 0.1 * (cases % 6))) start = 1'b1;
        repeat (2) @(posedge clk);
        #(PERIOD * 0.35) start = 1'b0;

        cycles = 0;
        while (cycles < WAIT_CYCLES && !(accesses > 0 && tm === 1'b0)) begin
            @(posedge clk);
            cycles++;
            if (tm === 1'b1) begin
                accesses++;
                if (valid !== 1'b0) fail("valid high during the search");
            end else if (tm !== 1'b0) begin
                fail("tm unknown");
            end
        end

        if (accesses != ACCESSES) fail($sformatf("tm high for %0d accesses", accesses));
        repeat (3) begin
            @(posedge clk);
            if (tm !== 1'b0) after++;
        end
        if (after != 0) fail("tm high again after the search");
        if (valid !== 1'b1) fail("valid low after the search");
        if (fuse !== trim) fail("fuse differs from trim");
        if (^trim === 1'bx) begin
            fail("trim unknown");
            return;
        end

        found = value_of(trim);
        nearest = nearest_value(target);
        if (found != nearest) begin
            low = found < nearest ? found : nearest;
            if ((found - nearest == 1 || nearest - found == 1) &&
                magnitude(target - (shift_of[low + 15] + shift_of[low + 16]) / 2) <= band_of(low) + 1e-9)
                ambiguous++;
            else
                fail($sformatf("code %0d, nearest %0d", found, nearest));
        end
    endtask

    // offsets: a grid across and beyond the range, both sides of every boundary and its midpoint
    task automatic sweep_offsets();
        real middle, band;
        for (int point = -80; point <= 80; point++)
            search((point + 0.137) * 0.25 * step_positive);
        for (int low = -15; low < 15; low++) begin
            middle = (shift_of[low + 15] + shift_of[low + 16]) / 2;
            band = band_of(low);
            search(middle);
            search(middle - band - 0.03 * step_positive);
            search(middle + band + 0.03 * step_positive);
            if (cases % RESET_EVERY < 3) pulse_reset();
        end
        foreach (corner_range[corner]) begin
            search(1.3 * corner_range[corner]);
            search(-1.3 * corner_range[corner]);
        end
        search(900.0);
        search(-900.0);
    endtask

    real least, greatest;

    initial begin
        least = corner_range[0];
        greatest = corner_range[0];
        foreach (corner_range[corner]) begin
            if (corner_range[corner] < least) least = corner_range[corner];
            if (corner_range[corner] > greatest) greatest = corner_range[corner];
        end

        #(PERIOD * 1.3) rst_n = 1'b1;
        repeat (2) @(negedge clk);

        for (set_index = 0; set_index < SETS; set_index++) begin
            if (set_index < CORNERS)
                draw_banks(corner_range[set_index] / 15.0);
            else
                draw_banks((0.75 * least + (1.25 * greatest - 0.75 * least) *
                            (set_index - CORNERS) / (SWEEP - 1)) / 15.0);
            if (shift_of[30] - shift_of[29] <= 0.0 || shift_of[1] - shift_of[0] <= 0.0)
                fail("bank model not monotonic");
            foreach (noise_levels[level]) begin
                noise_rms = noise_levels[level];
                sweep_offsets();
                pulse_reset();
            end
        end

        // the column bench's values at zero offset, in trim mode
        draw_banks(corner_range[0] / 15.0);
        noise_rms = 0.0;
        offset = 0.0;
        if (offset > bank_shift(5'b01111, 1'b1)) fail("code +15 reads 1 at zero offset");
        if (!(offset > bank_shift(5'b11111, 1'b1))) fail("code -15 reads 0 at zero offset");

        $display("cases = %0d", cases);
        $display("ambiguous = %0d", ambiguous);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
