// rouse-zoom conversion controller: coarse SAR, zoomed codes, CoI decimation and the start-up offset calibration.
`timescale 1ns / 1ps
module zoom_ctrl #(
    parameter int START_WAIT = 4   // cycles from en to the first calibration conversion (4 us at 1 MHz)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sar_q,      // coarse latch: 1 when the input is above the trial DAC level
    input  logic        quant_q,    // modulator quantizer decision: 1 selects code_b
    output logic [2:0]  mode,       // {sar, xfer, smp}
    output logic [5:0]  code_a,     // DAC groups for q = 0 (k-1 in the fine phase, the trial in the SAR)
    output logic [5:0]  code_b,     // DAC groups for q = 1 (k+2 in the fine phase, the trial in the SAR)
    output logic        cal,        // pins disconnected, buses at VREF/2
    output logic        en,         // OTA enable
    output logic        rst_int,    // integrators in reset
    output logic [15:0] dout,       // two's complement, 1 LSB = 2.4 V / 65536
    output logic        drdy,
    output logic [4:0]  coarse,     // status: clamped coarse code k of the last conversion
    output logic [13:0] fine        // status: CoI accumulator of the last conversion (m = fine / 11175)
);
    localparam int NFINE   = 150;
    localparam int C_FINE0 = 7;                  // first fine cycle
    localparam int C_FINE1 = C_FINE0 + NFINE - 1; // last fine cycle (156)
    localparam int C_LAST  = 159;
    // m = acc2 / (N(N-1)/2); the code adds 3 * 2048 * m LSB = 24576 * m quarter-LSB.
    localparam int DEN     = NFINE * (NFINE - 1) / 2;            // 11175
    localparam int RSH     = 20;
    localparam longint RECIP = (24576 * (64'd1 << RSH) + DEN / 2) / DEN;

    typedef enum logic {CAL = 1'b0, NORMAL = 1'b1} kind_t;

    logic [7:0]  cyc;          // cycle now running
    logic        started;
    logic [3:0]  wcnt;
    kind_t       kind;         // kind of the conversion now running (or about to run)
    logic [4:0]  sar_code;     // SAR register: trial while searching, k_raw after cycle 6
    logic [4:0]  kc;           // clamped coarse code used in the fine phase
    logic [7:0]  acc1;
    logic [13:0] acc2;
    logic        q_s;          // quantizer decision taken at the falling edge
    logic signed [19:0] offset;        // stored offset, quarter LSB

    // NEXT CYCLE
    // 0 sample, 1-5 coarse SAR, 6 fine codes set, 7-156 fine, 157-159 code; the first conversion calibrates
    logic [7:0] nxt;
    always_comb begin
        if (!started) nxt = (wcnt == START_WAIT[3:0]) ? 8'd0 : 8'(C_LAST);
        else          nxt = (cyc == 8'(C_LAST)) ? 8'd0 : cyc + 8'd1;
    end

    // DAC CODE WIRES
    // one wire a capacitor group (16, 8, 4, 2, 1, 1); 32 is the only code that needs the last group
    function automatic logic [5:0] enc(input logic [5:0] d);
        return (d == 6'd32) ? 6'b111111 : {d[4:0], 1'b0};
    endfunction

    // CONVERSION VALUE
    // quarter LSB, before the offset subtraction
    logic [35:0]        prod;
    logic signed [21:0] val_q2, res_q2, code_r;
    always_comb begin
        prod    = 36'(acc2) * 36'(RECIP);
        val_q2  = 22'sd4 * 22'sd2048 * $signed({17'd0, kc} - 22'sd1)
                + $signed({1'b0, 21'((prod + (36'd1 << (RSH - 1))) >> RSH)})
                - 22'sd131072;
        res_q2  = val_q2 - 22'(offset);
        code_r  = (res_q2 + 22'sd2) >>> 2;
    end

    function automatic logic signed [19:0] sat20(input logic signed [21:0] v);
        if (v > 22'sd524287)       return 20'sd524287;
        else if (v < -22'sd524288) return -20'sd524288;
        else                       return v[19:0];
    endfunction

    // REGISTERS
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) q_s <= 1'b0;
        else        q_s <= quant_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cyc      <= 8'(C_LAST);
            started  <= 1'b0;
            wcnt     <= '0;
            kind     <= CAL;
            mode     <= 3'b001;
            code_a   <= enc(6'd16);
            code_b   <= enc(6'd16);
            cal      <= 1'b0;
            en       <= 1'b0;
            rst_int  <= 1'b1;
            sar_code <= '0;
            kc       <= 5'd16;
            acc1     <= '0;
            acc2     <= '0;
            offset   <= '0;
            dout     <= '0;
            drdy     <= 1'b0;
            coarse   <= '0;
            fine     <= '0;
        end else begin
            en  <= 1'b1;
            cyc <= nxt;
            if (!started) begin
                wcnt <= wcnt + 4'd1;
                if (wcnt == START_WAIT[3:0]) started <= 1'b1;
            end
            // mode for the low half of nxt and the high half of nxt + 1
            mode[0] <= (nxt >= 8'd5);
            mode[1] <= (nxt >= 8'(C_FINE0)) && (nxt <= 8'(C_FINE1));
            mode[2] <= (nxt >= 8'd1) && (nxt <= 8'd5);
            rst_int <= !((nxt >= 8'(C_FINE0)) && (nxt <= 8'(C_FINE1)));
            // the calibration input is set one cycle ahead of its conversion's sample
            if (nxt == 8'(C_LAST) && started) begin
                cal <= 1'b0;
            end else if (!started) begin
                cal <= (wcnt >= START_WAIT[3:0] - 4'd1);
            end
            // coarse SAR
            if (nxt == 8'd0 || nxt == 8'd1) begin
                sar_code <= 5'b10000;
                code_a   <= enc(6'd16);
                code_b   <= enc(6'd16);
            end else if (nxt >= 8'd2 && nxt <= 8'd6) begin : sar_step
                logic [4:0] s;
                int i;
                i = 6 - int'(nxt);
                s = sar_code;
                s[i] = sar_q;
                if (i > 0) s[i-1] = 1'b1;
                sar_code <= s;
                if (nxt == 8'd6) begin : fine_codes
                    logic [4:0] k;
                    if (kind == CAL)        k = 5'd16;
                    else if (s == 5'd0)     k = 5'd1;
                    else if (s == 5'd31)    k = 5'd30;
                    else                    k = s;
                    kc     <= k;
                    coarse <= k;
                    code_a <= enc({1'b0, k} - 6'd1);
                    code_b <= enc({1'b0, k} + 6'd2);
                end else begin
                    code_a <= enc({1'b0, s});
                    code_b <= enc({1'b0, s});
                end
            end
            // CoI decimation: the decision of fine cycle c (taken at its falling edge) is added at the start of c + 1
            if (nxt == 8'(C_FINE0)) begin
                acc1 <= '0;
                acc2 <= '0;
            end else if (nxt >= 8'(C_FINE0 + 1) && nxt <= 8'(C_FINE1 + 1)) begin
                acc2 <= acc2 + 14'(acc1);
                acc1 <= acc1 + 8'(q_s);
            end
            // code formation
            if (nxt == 8'(C_FINE1 + 2)) begin
                fine <= acc2;
                // the calibration's value holds the cdac's half-unit shift, so subtracting it removes both
                // the half-unit shift puts the top of the fine range at +1.1625 V, where the code is 32768 less the
                // stored offset: past it the loop overloads (every decision 1 after the first), and that saturates
                if (kind == CAL)                    offset <= sat20(val_q2);
                else if (kc == 5'd30 && acc1 >= 8'(NFINE - 1)) dout <= 16'h7fff;
                else if (code_r > 22'sd32767)       dout <= 16'h7fff;
                else if (code_r < -22'sd32768)      dout <= 16'h8000;
                else                                dout <= code_r[15:0];
            end
            if (nxt == 8'(C_LAST) && started) begin
                drdy <= (kind == NORMAL);
                kind <= NORMAL;
            end else begin
                drdy <= 1'b0;
            end
        end
    end
endmodule
