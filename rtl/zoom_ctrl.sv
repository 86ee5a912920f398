// rouse-zoom conversion controller (DVDD domain, sg13g2_stdcell).
//
// One conversion is 160 cycles of CLK. A cycle starts at the rising edge; every output is registered on that edge.
// The analog phase generator retimes the mode bits on the falling edge, so the bits set at the start of cycle n
// govern the low half of cycle n and the high half of cycle n+1:
//   mode[0] smp  : the high half of the next cycle samples (top plates to VCM, bottom plates on the input bus);
//                  when low, the DAC keeps driving the bottom plates through that high half (coarse SAR).
//   mode[1] xfer : the low half of this cycle transfers the array's charge into the first integrator.
//   mode[2] sar  : the coarse latch fires in the low half of this cycle.
// Cycles: 0 sample; 1-5 coarse SAR (trial set at the rising edge, latch at mid-cycle, bit taken at the next rising
// edge); 6 fine codes set; 7-156 fine (N = 150); 157-159 code formation; DRDY high for cycle 159 of a normal
// conversion.
//
// DAC code wires: each wire drives one capacitor group, in the order 16, 8, 4, 2, 1, 1 (bit 5 down to bit 0); code D
// is sent as enc(D) = {D[4:0], 1'b0} for D < 32 and 6'b111111 for D = 32 (the top of the zoomed interval at k = 30).
//
// Start-up: RST_N low resets everything (en low, integrators reset, phases sampling). After RST_N rises, en rises at
// the next edge; START_WAIT cycles later (>= 2 us) two calibration conversions run with the pins disconnected and
// both sampling buses at VREF/2: the first with the coarse code forced to 15, the second forced to 16. Their results
// (two fractional bits) are stored as off15 and off16; a later conversion subtracts off15 when its coarse code is
// 15 or less and off16 otherwise, so the calibration and the conversion use the same DAC codes around zero.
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

    typedef enum logic [1:0] {CAL15 = 2'd0, CAL16 = 2'd1, NORMAL = 2'd2} kind_t;

    logic [7:0]  cyc;          // cycle now running
    logic        started;
    logic [3:0]  wcnt;
    kind_t       kind;         // kind of the conversion now running (or about to run)
    logic [4:0]  sar_code;     // SAR register: trial while searching, k_raw after cycle 6
    logic [4:0]  kc;           // clamped coarse code used in the fine phase
    logic [7:0]  acc1;
    logic [13:0] acc2;
    logic        q_s;          // quantizer decision taken at the falling edge
    logic signed [19:0] off15, off16;  // stored offsets, quarter LSB

    // next cycle
    logic [7:0] nxt;
    always_comb begin
        if (!started) nxt = (wcnt == START_WAIT[3:0]) ? 8'd0 : 8'(C_LAST);
        else          nxt = (cyc == 8'(C_LAST)) ? 8'd0 : cyc + 8'd1;
    end

    function automatic logic [5:0] enc(input logic [5:0] d);
        return (d == 6'd32) ? 6'b111111 : {d[4:0], 1'b0};
    endfunction

    function automatic kind_t kind_after(input kind_t k);
        if (k == CAL15) return CAL16;
        return NORMAL;
    endfunction

    // value of the conversion in quarter LSB, before offset subtraction
    logic [35:0]        prod;
    logic signed [21:0] val_q2, res_q2, code_r;
    logic signed [19:0] off_sel;
    always_comb begin
        prod    = 36'(acc2) * 36'(RECIP);
        val_q2  = 22'sd4 * 22'sd2048 * $signed({17'd0, kc} - 22'sd1)
                + $signed({1'b0, 21'((prod + (36'd1 << (RSH - 1))) >> RSH)})
                - 22'sd131072;
        off_sel = (kc <= 5'd15) ? off15 : off16;
        res_q2  = val_q2 - 22'(off_sel);
        code_r  = (res_q2 + 22'sd2) >>> 2;
    end

    function automatic logic signed [19:0] sat20(input logic signed [21:0] v);
        if (v > 22'sd524287)       return 20'sd524287;
        else if (v < -22'sd524288) return -20'sd524288;
        else                       return v[19:0];
    endfunction

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) q_s <= 1'b0;
        else        q_s <= quant_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cyc      <= 8'(C_LAST);
            started  <= 1'b0;
            wcnt     <= '0;
            kind     <= CAL15;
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
            off15    <= '0;
            off16    <= '0;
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
                cal <= (kind_after(kind) != NORMAL);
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
                    if (kind == CAL15)      k = 5'd15;
                    else if (kind == CAL16) k = 5'd16;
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
                case (kind)
                    CAL15:   off15 <= sat20(val_q2);
                    CAL16:   off16 <= sat20(val_q2);
                    default: begin
                        if (code_r > 22'sd32767)       dout <= 16'h7fff;
                        else if (code_r < -22'sd32768) dout <= 16'h8000;
                        else                           dout <= code_r[15:0];
                    end
                endcase
            end
            if (nxt == 8'(C_LAST) && started) begin
                drdy <= (kind == NORMAL);
                kind <= kind_after(kind);
            end else begin
                drdy <= 1'b0;
            end
        end
    end
endmodule
