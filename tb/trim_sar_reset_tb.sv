`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real PERIOD = 20.0;
    localparam int HELD_CYCLES = 4;
    localparam int IDLE_CYCLES = 6;
    // the search's default count of reads a decision, five decisions a search
    localparam int READS = 15;
    localparam int SEARCH_CYCLES = 5 * READS + 7;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic dout = 1'bx;
    wire tm;
    wire [4:0] trim;
    wire [4:0] fuse;
    wire valid;

    trim_sar dut (
        .clk(clk), .rst_n(rst_n), .start(start), .dout(dout),
        .tm(tm), .trim(trim), .fuse(fuse), .valid(valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    int unknown_outputs = 0;
    int samples = 0;

    // every output bit that is x or z, sampled away from either clock edge
    task automatic count_unknown(input string phase);
        logic [11:0] outputs;
        int count;
        outputs = {tm, trim, fuse, valid};
        count = 0;
        for (int bit_index = 0; bit_index < 12; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) count++;
        if (count != 0)
            $display("unknown: %0d output bits at %0t ns (%s): tm %b trim %b fuse %b valid %b",
                     count, $time / 1000, phase, tm, trim, fuse, valid);
        unknown_outputs += count;
        samples++;
    endtask

    task automatic cycles_sampled(input int count, input string phase);
        repeat (count) begin
            @(posedge clk);
            #(PERIOD / 4) count_unknown(phase);
            @(negedge clk);
            #(PERIOD / 4) count_unknown(phase);
        end
    endtask

    initial begin
        // reset asserted from power-up, with the clock running and both inputs unknown
        #(PERIOD * 0.3) rst_n = 1'b0;
        #(PERIOD * 0.25) count_unknown("reset asserted");
        cycles_sampled(HELD_CYCLES, "reset held");

        // start must be known once reset is released, since its synchroniser samples it;
        // dout stays unknown while the search is idle, where it is not read
        start = 1'b0;
        #(PERIOD * 0.2) rst_n = 1'b1;
        cycles_sampled(IDLE_CYCLES, "idle after release");

        // one search reading ones, then unknown again
        @(posedge clk);
        #(PERIOD * 0.3) begin
            start = 1'b1;
            dout = 1'b1;
        end
        cycles_sampled(3, "search");
        start = 1'b0;
        cycles_sampled(SEARCH_CYCLES, "search");
        dout = 1'bx;
        cycles_sampled(IDLE_CYCLES, "idle after search");

        // reset again in the middle of a search, clock running
        start = 1'b1;
        dout = 1'b0;
        cycles_sampled(4, "second search");
        #(PERIOD * 0.1) begin
            rst_n = 1'b0;
            dout = 1'bx;
            start = 1'bx;
        end
        #(PERIOD * 0.25) count_unknown("reset asserted in a search");
        cycles_sampled(HELD_CYCLES, "reset held");
        start = 1'b0;
        #(PERIOD * 0.2) rst_n = 1'b1;
        cycles_sampled(IDLE_CYCLES, "idle after release");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
