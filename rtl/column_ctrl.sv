module column_ctrl (
    input  logic       clk,
    input  logic       we,
    input  logic       din,
    input  logic       sel,
    input  logic       tm,
    input  logic [4:0] trim,
    input  logic       sae,
    input  logic       done,
    input  logic       sao,
    output logic       pre,
    output logic       acc,
    output logic       wl,
    output logic       dwl,
    output logic       wen,
    output logic       wd,
    output logic       wdb,
    output logic [3:0] trimp,
    output logic [3:0] trimn,
    output logic       trimhalfp,
    output logic       trimhalfn,
    output logic       dout
);

    logic we_held, din_held, sel_held, tm_held;
    logic pre_raw, acc_raw, wl_raw, dwl_raw, wen_raw, dout_raw;

    // inputs held through the access half, so the next cycle's set-up can't reach a running access
    (* keep *) sky130_fd_sc_hd__dlxtn_1 hold_we  (.D(we),  .GATE_N(clk), .Q(we_held));
    (* keep *) sky130_fd_sc_hd__dlxtn_1 hold_din (.D(din), .GATE_N(clk), .Q(din_held));
    (* keep *) sky130_fd_sc_hd__dlxtn_1 hold_sel (.D(sel), .GATE_N(clk), .Q(sel_held));
    (* keep *) sky130_fd_sc_hd__dlxtn_1 hold_tm  (.D(tm),  .GATE_N(clk), .Q(tm_held));

    // precharge waits for the driven wl, dwl and wen to fall; access waits for the driven pre
    (* keep *) sky130_fd_sc_hd__nor4_1  pre_gate (.A(clk), .B(wl), .C(dwl), .D(wen), .Y(pre_raw));
    (* keep *) sky130_fd_sc_hd__buf_4   pre_buf  (.A(pre_raw), .X(pre));
    (* keep *) sky130_fd_sc_hd__and2b_1 acc_gate (.A_N(pre), .B(clk), .X(acc_raw));
    (* keep *) sky130_fd_sc_hd__buf_2   acc_buf  (.A(acc_raw), .X(acc));

    assign wl_raw  = acc & sel_held & ~tm_held;
    assign dwl_raw = acc & ~tm_held & ~sae;
    assign wen_raw = acc & we_held;

    (* keep *) sky130_fd_sc_hd__buf_4 wl_buf  (.A(wl_raw),  .X(wl));
    (* keep *) sky130_fd_sc_hd__buf_4 dwl_buf (.A(dwl_raw), .X(dwl));
    (* keep *) sky130_fd_sc_hd__buf_2 wen_buf (.A(wen_raw), .X(wen));

    // write data
    (* keep *) sky130_fd_sc_hd__buf_4 wd_buf  (.A(din_held), .X(wd));
    (* keep *) sky130_fd_sc_hd__inv_4 wdb_inv (.A(din_held), .Y(wdb));

    // sign-magnitude trim: trim[4] low puts the units on sa, high on sab
    assign trimp = trim[4] ? 4'b0000 : trim[3:0];
    assign trimn = trim[4] ? trim[3:0] : 4'b0000;

    // trim mode adds half a unit against the bank in use, so a search on the sign of the
    // offset at zero input ends on the nearest code instead of the last one short of zero
    assign trimhalfp = tm_held & trim[4];
    assign trimhalfn = tm_held & ~trim[4];

    // data out, captured while done is high
    (* keep *) sky130_fd_sc_hd__dlxtp_1 dout_latch (.D(sao), .GATE(done), .Q(dout_raw));
    (* keep *) sky130_fd_sc_hd__buf_2   dout_buf   (.A(dout_raw), .X(dout));

endmodule
