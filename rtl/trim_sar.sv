module trim_sar #(
    // trim-mode reads of each decision, odd, decided by majority
    parameter int READS = 15
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       dout,
    output logic       tm,
    output logic [4:0] trim,
    output logic [4:0] fuse,
    output logic       valid
);

    typedef enum logic [1:0] {IDLE, SIGN, BITS} step_t;

    step_t      step;
    logic [1:0] start_sync;
    logic       start_last;
    logic [3:0] trial;
    logic       keep;
    logic [3:0] kept;

    localparam int COUNT_BITS = $clog2(READS + 1);

    logic [COUNT_BITS-1:0] reads;
    logic [COUNT_BITS-1:0] ones;
    logic                  last_read;
    logic                  decision;

    // majority of the votes so far and the last read on dout
    assign last_read = reads == COUNT_BITS'(READS - 1);
    assign decision  = dout ? ones >= COUNT_BITS'(READS / 2) : ones > COUNT_BITS'(READS / 2);

    // in trim mode a one asks for a higher code: on the positive bank (trim[4] low) the bit
    // under test stays while the majority reads one, on the negative bank while it reads zero
    assign keep = decision ^ trim[4];
    assign kept = (trim[3:0] & ~trial) | (keep ? trial : 4'b0000);

    // the registers turn as clk falls, when the column has latched dout and starts its
    // precharge, so a new code settles on the latch nodes before the next access
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= IDLE;
            start_sync <= 2'b00;
            start_last <= 1'b0;
            trial      <= 4'b0000;
            reads      <= '0;
            ones       <= '0;
            tm         <= 1'b0;
            trim       <= 5'b00000;
            fuse       <= 5'b00000;
            valid      <= 1'b0;
        end else begin
            // the test pin may come from a tester on another clock
            start_sync <= {start_sync[0], start};
            start_last <= start_sync[1];

            case (step)
                IDLE: begin
                    if (start_sync[1] && !start_last) begin
                        step  <= SIGN;
                        tm    <= 1'b1;
                        trim  <= 5'b00000;
                        reads <= '0;
                        ones  <= '0;
                        valid <= 1'b0;
                    end
                end

                // the reads at +0 give the sign, then the magnitude is tried from its top bit
                SIGN: begin
                    if (!last_read) begin
                        reads <= reads + 1'b1;
                        ones  <= ones + dout;
                    end else begin
                        reads <= '0;
                        ones  <= '0;
                        step  <= BITS;
                        trim  <= {~decision, 4'b1000};
                        trial <= 4'b1000;
                    end
                end

                BITS: begin
                    if (!last_read) begin
                        reads <= reads + 1'b1;
                        ones  <= ones + dout;
                    end else begin
                        reads     <= '0;
                        ones      <= '0;
                        trim[3:0] <= kept | (trial >> 1);
                        trial     <= trial >> 1;
                        if (trial == 4'b0001) begin
                            step  <= IDLE;
                            tm    <= 1'b0;
                            fuse  <= {trim[4], kept};
                            valid <= 1'b1;
                        end
                    end
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule
