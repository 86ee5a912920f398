// Smoke bench of zoom_ctrl around an ideal converter (ideal sample, coarse comparator and second-order loop).
`timescale 1ns / 1ps
module tb_zoom_ctrl;
    logic clk = 1'b0, rst_n = 1'b0;
    logic sar_q = 1'b0, quant_q = 1'b0;
    logic [2:0] mode;
    logic [5:0] code_a, code_b;
    logic cal, en, rst_int, drdy;
    logic [15:0] dout;
    logic [4:0] coarse;
    logic [13:0] fine;

    zoom_ctrl dut (.*);

    always #500 clk = ~clk;

    real vin, vs, x1, x2, vin_offset;
    int  passed = 0, failed = 0;

    function automatic real dac_of(input logic [5:0] g);
        // groups 16,8,4,2,1,1
        int d;
        d = 16 * g[5] + 8 * g[4] + 4 * g[3] + 2 * g[2] + g[1] + g[0];
        return 1.2 * (d / 16.0 - 1.0);
    endfunction

    // sample at the end of a sampling high half; coarse decision at mid-cycle on the trial level
    always @(negedge clk) begin
        if (!rst_int && mode[1]) ;  // fine cycle: handled below
    end

    logic smp_r, xfer_r, sar_r;
    always @(negedge clk) begin
        smp_r  <= mode[0];
        xfer_r <= mode[1];
        sar_r  <= mode[2];
    end

    // the analog side, evaluated at the edges
    always @(negedge clk) begin
        // end of a high half that sampled (retimed smp of the previous window)
        // the cdac's half-unit capacitor adds half a coarse LSB to every sample
        if (smp_r) vs = (cal ? 0.0 : vin) + vin_offset + 0.0375;
        if (mode[2]) sar_q <= (vs > dac_of(code_a));
        if (mode[1]) begin
            // low half of a fine cycle: integrate with the q decided at this cycle's start
            real vdac, va, vb, u;
            va = dac_of(code_a);
            vb = dac_of(code_b);
            u  = (vs - va) / (vb - va);
            x2 = x2 + x1;
            x1 = x1 + u - (quant_q ? 1.0 : 0.0);
        end
    end
    always @(posedge clk) begin
        if (rst_int) begin x1 = 0.0; x2 = 0.0; end
        // quantizer fires at the high half's start
        #1 quant_q <= (x2 + 2.0 * x1 > 0.0);
    end

    function automatic int ideal_code(input real v);
        return $rtoi($floor(v / 2.4 * 65536.0 + 0.5));
    endfunction

    task automatic check_conv(input real v, input real tol);
        int got, want;
        vin = v;
        @(posedge drdy);  // drains the conversion already running
        @(posedge drdy);
        got  = $signed(dout);
        want = ideal_code(v);
        if (got - want <= tol && want - got <= tol) begin
            passed++;
            $display("PASS vin=%+.6f code=%0d ideal=%0d k=%0d fine=%0d", v, got, want, coarse, fine);
        end else begin
            failed++;
            $display("FAIL vin=%+.6f code=%0d ideal=%0d k=%0d fine=%0d", v, got, want, coarse, fine);
        end
    endtask

    initial begin
        vin = 0.0; vin_offset = 0.0; x1 = 0.0; x2 = 0.0; vs = 0.0;
        if ($value$plusargs("offset=%f", vin_offset)) ;
        #2300 rst_n = 1'b1;
        check_conv(0.1, 3);
        check_conv(-0.9, 3);
        check_conv(0.9, 3);
        check_conv(1.1, 3);
        check_conv(-1.1, 3);
        check_conv(1.08, 3);
        check_conv(0.0, 3);
        check_conv(0.0375, 3);
        check_conv(-0.0001, 3);
        check_conv(0.5123, 3);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end
endmodule
