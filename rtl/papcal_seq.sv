// ----------------------------------------------------------------------------------------------
// papcal_seq: wake-up and refresh sequencer
// ----------------------------------------------------------------------------------------------
// Only the synchronisers, the CLKEN flop and the two clock gates see the free-running CLK.
// CAL_ERR survives PD for reading; RST_N clears it at once, a new wake at its first edge.
module papcal_seq #(
    parameter int unsigned SETTLE_CYC  = 32,   // bias settle before PRESET (R15)
    parameter int unsigned PRESET_CYC  = 8,
    parameter int unsigned COARSE_CYC  = 112,
    parameter int unsigned FINE_CYC    = 48,   // wake fine phase
    parameter int unsigned EXT_CYC     = 64,   // extension after a failed check
    parameter int unsigned REFRESH_CYC = 64,   // refresh fine phase
    parameter int unsigned WINDOW_CYC  = 32,   // check window at the end of a fine phase
    parameter int unsigned TOGGLES_MIN = 4
) (
    input  logic CLK,
    input  logic PD,
    input  logic RST_N,
    input  logic CAL_REQ,
    input  logic DEC,
    output logic PD_A,
    output logic CLKEN,
    output logic PRESET,
    output logic CAL,
    output logic GEAR,
    output logic READY,
    output logic CAL_ERR
);
    localparam int CW = 7;   // counter width: longest phase is 112 cycles
    localparam int TW = $clog2(TOGGLES_MIN + 1);

    // Asynchronous clear of everything but CAL_ERR: PD high or RST_N low.
    logic arst_n;
    assign arst_n = RST_N & ~PD;

    // ---- free-running CLK: PD release synchroniser and CAL_REQ synchroniser ----
    logic pd_s1, pd_s2;       // 1 = released
    always_ff @(posedge CLK or negedge arst_n)
        if (!arst_n) {pd_s2, pd_s1} <= 2'b00;
        else         {pd_s2, pd_s1} <= {pd_s1, 1'b1};

    // CAL_REQ is synchronised on the falling edge: req_s2 then changes mid-cycle, half a
    // cycle from the counter clock's rising edge, whatever that clock's insertion delay.
    logic req_s1, req_s2;
    always_ff @(negedge CLK or negedge arst_n)
        if (!arst_n) {req_s2, req_s1} <= 2'b00;
        else         {req_s2, req_s1} <= {req_s1, CAL_REQ};

    assign PD_A = ~pd_s2;

    // ---- latch clock enable: the latch block makes CLKL = CLK & CLKEN ----
    // A falling-edge flop, so CLKEN changes only while CLK is low and the latch's gate
    // never cuts a pulse; PD or RST_N clears it at once, with CLK stopped high too.
    logic clken_q;
    always_ff @(negedge CLK or negedge arst_n)
        if (!arst_n) clken_q <= 1'b0;
        else         clken_q <= pd_s2;
    assign CLKEN = clken_q;

    // ---- counter clock ----
    // req_seen and req_seen2 follow req_s2 on gclk; while READY, a difference along the
    // three opens the gate, for two edges after a change of CAL_REQ.  On the second, a rise
    // (req_seen & ~req_seen2) starts a refresh; a fall only updates the two.  So a level
    // held high past READY, or a rise while READY is low, starts nothing.  req_s2 (falling
    // edge) reaches only req_seen and the gate's enable: the half-cycle paths stay short.
    logic req_seen, req_seen2;
    logic settle_q, preset_q, cal_q, gear_q, ready_q, ext_q;
    logic gclk, cnt_en;
    assign cnt_en = pd_s1 & (~ready_q | (req_s2 ^ req_seen) | (req_seen ^ req_seen2));
    papcal_cg u_cg_cnt (.clk(CLK), .en(cnt_en), .gclk(gclk));

    // ---- decisions: DEC goes straight into a flop (it arrives late in the cycle) ----
    // The two decision flops have a clock gate of their own (same enable) with a light load,
    // so their clock comes early: DEC changes 0.3 ns after CLK at the soonest and must be
    // sampled before that (the previous cycle's decision).
    // tog_q: DEC changed between the last two samples.  A toggle is counted one edge after
    // it is sampled, so the window's 32 comparisons are between consecutive samples taken
    // 33 to 1 cycles before the deciding edge (the last decision is left out).
    logic dclk;
    papcal_cg u_cg_dec (.clk(CLK), .en(cnt_en), .gclk(dclk));
    logic dec_q, tog_q;
    always_ff @(posedge dclk or negedge arst_n)
        if (!arst_n) begin
            dec_q <= 1'b0;
            tog_q <= 1'b0;
        end else begin
            dec_q <= DEC;
            tog_q <= DEC ^ dec_q;
        end

    always_ff @(posedge gclk or negedge arst_n)
        if (!arst_n) {req_seen2, req_seen} <= 2'b00;
        else         {req_seen2, req_seen} <= {req_seen, req_s2};

    // ---- state: the outputs are the state flops (no decoding glitches) ----
    //   off: none; settle: settle_q; preset: preset_q; coarse: cal_q & gear_q;
    //   fine: cal_q & ~gear_q & ~ext_q; extension: cal_q & ~gear_q & ext_q; ready: ready_q
    logic [CW-1:0] cnt;       // cycles left in the phase after this one, counts down to 0
    logic          last_q;    // cnt == 0: the phase ends on this edge
    logic [TW-1:0] tcnt;      // decision toggles in the window, saturating at TOGGLES_MIN
    logic          cal_err_q;

    logic off, start, fine, win, ok, fail_ext;
    assign off      = ~settle_q & ~preset_q & ~cal_q & ~ready_q;
    assign start    = ready_q & req_seen & ~req_seen2;
    assign fine     = cal_q & ~gear_q;
    assign win      = fine & (cnt < CW'(WINDOW_CYC));
    // at the deciding edge (cnt = 0, inside the window) tog_q is the window's last comparison
    assign ok       = (tcnt == TW'(TOGGLES_MIN)) | ((tcnt == TW'(TOGGLES_MIN - 1)) & tog_q);
    assign fail_ext = fine & last_q & ext_q & ~ok;

    // next state of the phase flops
    logic settle_d, preset_d, cal_d, gear_d, ready_d, ext_d, tclr;
    always_comb begin
        {settle_d, preset_d, cal_d, gear_d, ready_d, ext_d} =
            {settle_q, preset_q, cal_q, gear_q, ready_q, ext_q};
        tclr = 1'b0;
        if (ready_q) begin
            if (start) begin                         // refresh: fine, no preset
                ready_d = 1'b0; cal_d = 1'b1; tclr = 1'b1;
            end
        end else if (off) begin                      // first edge after the release
            settle_d = 1'b1;
        end else if (last_q) begin
            if (settle_q) begin                      // bias settled: preset
                settle_d = 1'b0; preset_d = 1'b1;
            end else if (preset_q) begin             // preset done: coarse
                preset_d = 1'b0; cal_d = 1'b1; gear_d = 1'b1;
            end else if (gear_q) begin               // coarse done: fine
                gear_d = 1'b0; tclr = 1'b1;
            end else if (!ok && !ext_q) begin        // check failed: one extension
                ext_d = 1'b1; tclr = 1'b1;
            end else begin                           // converged, or extension over
                cal_d = 1'b0; ext_d = 1'b0; ready_d = 1'b1;
            end
        end
    end

    // The counter loads the next phase's length at the start of a wake, at every phase's end
    // and at a refresh's start.  At a fine phase's end it loads the extension's length
    // whether or not the check passed (in READY the count means nothing), so the load does
    // not wait for the check.
    logic          load;
    logic [CW-1:0] load_val;
    always_comb begin
        load = off | last_q | start;
        if (off)           load_val = CW'(SETTLE_CYC - 1);
        else if (settle_q) load_val = CW'(PRESET_CYC - 1);
        else if (preset_q) load_val = CW'(COARSE_CYC - 1);
        else if (gear_q)   load_val = CW'(FINE_CYC - 1);
        else if (ready_q)  load_val = CW'(REFRESH_CYC - 1);
        else               load_val = CW'(EXT_CYC - 1);
    end

    // last_q: cnt reached 0, the phase ends on this edge.  A load happens only with cnt = 0
    // or in READY (no phase is one cycle long), so last_q needs no look at the loads.
    always_ff @(posedge gclk or negedge arst_n)
        if (!arst_n) begin
            {settle_q, preset_q, cal_q, gear_q, ready_q, ext_q} <= '0;
            cnt    <= '0;
            last_q <= 1'b0;
            tcnt   <= '0;
        end else begin
            {settle_q, preset_q, cal_q, gear_q, ready_q, ext_q} <=
                {settle_d, preset_d, cal_d, gear_d, ready_d, ext_d};
            cnt    <= load ? load_val : cnt - 1'b1;
            last_q <= (cnt == CW'(1)) & ~ready_q;
            if (tclr)                                          tcnt <= '0;
            else if (win && tog_q && tcnt != TW'(TOGGLES_MIN)) tcnt <= tcnt + 1'b1;
        end

    // CAL_ERR: set when the extension's check fails too; cleared at the start of a wake.
    always_ff @(posedge gclk or negedge RST_N)
        if (!RST_N)        cal_err_q <= 1'b0;
        else if (off)      cal_err_q <= 1'b0;
        else if (fail_ext) cal_err_q <= 1'b1;

    assign PRESET  = preset_q;
    assign CAL     = cal_q;
    assign GEAR    = gear_q;
    assign READY   = ready_q;
    assign CAL_ERR = cal_err_q;
endmodule
