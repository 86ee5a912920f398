// Self-checking bench of zoom_ctrl around a behavioural model of the converter's coarse SAR and zoomed loop.
`timescale 1ns / 1ps
module tb_logic;
    localparam int  START_WAIT   = 4;
    localparam int  FINE_CYCLES  = 150;
    localparam int  WEIGHT_SUM   = FINE_CYCLES * (FINE_CYCLES - 1) / 2;
    localparam real LSB          = 2.4 / 65536.0;
    localparam real UNIT         = 0.075;          // coarse LSB: one DAC code
    localparam real SHIFT        = UNIT / 2.0;     // cdac's half-unit shift of every sample
    localparam real INT2_GAIN    = 0.5;            // Cs2 / Ci2
    localparam real QUANTIZER_A1 = 1.0;            // quantizer weight of y1 against y2
    // DOUT - Vin/LSB = 2 (y2_cal - y2) / (11175 LSB), y2 the second integrator's final state: |y2| < 1.5 DAC
    // steps (1.65 LSB) for m in 0.15-0.85, < 0.7 (0.77 LSB) at calibration, with 0.75 LSB of code and offset
    // rounding and 0.5 LSB of the ideal code's: 3.67 LSB, so an integer code within 3 of the ideal one.
    localparam int  TOLERANCE    = 3;

    logic        clk = 1'b0, rst_n = 1'b1, sar_q = 1'b0, quant_q = 1'b0;
    logic [2:0]  mode;
    logic [5:0]  code_a, code_b;
    logic        cal, en, rst_int, drdy;
    logic [15:0] dout;
    logic [4:0]  coarse;
    logic [13:0] fine;

    zoom_ctrl #(.START_WAIT(START_WAIT)) dut (.*);

    always #500 clk = ~clk;

    int failures = 0;

    function automatic void fail(input string message);
        failures++;
        $display("FAIL t=%0d ns %s", $time, message);
    endfunction

    // DAC
    function automatic int decode(input logic [5:0] wires);
        return 16 * wires[5] + 8 * wires[4] + 4 * wires[3] + 2 * wires[2] + wires[1] + wires[0];
    endfunction

    function automatic real level(input int code);
        return UNIT * (code - 16);
    endfunction

    function automatic int ideal_code(input real v);
        real c;
        c = $floor(v / LSB + 0.5);
        if (c > 32767.0)  return 32767;
        if (c < -32768.0) return -32768;
        return int'(c);
    endfunction

    function automatic int ideal_coarse(input real v_top, input logic calibrating);
        int count;
        if (calibrating) return 16;
        count = 0;
        for (int d = 1; d <= 31; d++) if (v_top > level(d)) count++;
        if (count < 1)  return 1;
        if (count > 30) return 30;
        return count;
    endfunction

    // ANALOG STATE
    real  vin = 0.0;            // pin voltage, differential
    real  loop_offset = 0.0;    // input-referred offset of the modulator
    real  sar_offset = 0.0;     // coarse latch offset
    real  sample_top;           // sampled input with the half-unit shift
    real  sample_vin;
    logic sample_cal;
    real  y1 = 0.0, y2 = 0.0;
    logic sample_held = 1'b0;   // phase_gen's smp bit, retimed on the falling edge

    // CONVERSION RECORD
    int   sar_steps = 0;
    int   fine_steps = 0;
    real  record_vin;
    logic record_cal;
    int   record_coarse;
    int   record_index;
    int   wire_errors;
    bit   saw_code_32;
    bit   q_record [FINE_CYCLES];
    int   expected_fine;
    int   pending = 0;          // falling edges until the finished conversion is checked
    int   conversion_index = 0; // since the last reset release; 0 is the calibration
    real  worst_residue = 0.0;
    int   conversions_checked = 0;
    event checked;

    function automatic void finish_conversion();
        real residue;
        expected_fine = 0;
        for (int j = 0; j < FINE_CYCLES && j < fine_steps; j++) expected_fine += int'(q_record[j]) * (FINE_CYCLES - 1 - j);
        if (fine_steps != FINE_CYCLES) fail($sformatf("conversion %0d ran %0d fine cycles, not %0d",
                                                record_index, fine_steps, FINE_CYCLES));
        if (wire_errors > 0) fail($sformatf("conversion %0d: %0d fine cycles with code_a/code_b/en not k-1/k+2/1 (k=%0d)",
                                            record_index, wire_errors, record_coarse));
        if (record_coarse == 30 && !saw_code_32)
            fail($sformatf("conversion %0d: k=30 but code_b was never 6'b111111", record_index));
        residue  = 2.0 * y2 / (WEIGHT_SUM * LSB);
        if (residue < 0.0) residue = -residue;
        if (!record_cal && record_vin <= 1.1 && record_vin >= -1.1 && residue > worst_residue) worst_residue = residue;
        pending  = 2;
    endfunction

    function automatic void check_conversion();
        int got, want;
        if (record_cal != (record_index == 0))
            fail($sformatf("conversion %0d after reset: cal=%0b at its sample", record_index, record_cal));
        if (int'(coarse) != record_coarse)
            fail($sformatf("conversion %0d vin=%+.6f: coarse=%0d, expected %0d", record_index, record_vin, coarse,
                           record_coarse));
        if (int'(fine) != expected_fine)
            fail($sformatf("conversion %0d vin=%+.6f: fine=%0d, CoI of the decisions %0d", record_index, record_vin,
                           fine, expected_fine));
        if (record_cal) begin
            if (drdy !== 1'b0) fail("DRDY after the calibration conversion");
        end else begin
            got  = $signed(dout);
            want = ideal_code(record_vin);
            if (drdy !== 1'b1) fail($sformatf("no DRDY after conversion %0d", record_index));
            if (got - want > TOLERANCE || want - got > TOLERANCE)
                fail($sformatf("vin=%+.6f dout=%0d (0x%h) ideal=%0d k=%0d fine=%0d loop_offset=%.4f mV",
                               record_vin, got, dout, want, coarse, fine, loop_offset * 1e3));
        end
    endfunction

    // FALLING EDGE: sample end, SAR decision, integration
    always @(negedge clk) begin
        logic xfer, sar;
        xfer = mode[1];
        sar  = mode[2];
        // checks two edges after the fine phase, once DOUT and DRDY are set
        if (pending > 0) begin
            pending--;
            if (pending == 0) begin
                check_conversion();
                conversions_checked++;
                conversion_index++;
                -> checked;
            end
        end else if (drdy !== 1'b0) begin
            fail($sformatf("DRDY=%b outside the end of a conversion", drdy));
        end
        // integrator reset
        if (rst_int !== 1'b0) begin
            if (fine_steps > 0) finish_conversion();
            fine_steps = 0;
            y1 = 0.0;
            y2 = 0.0;
        end
        // sample
        if (sample_held) begin
            if (cal === 1'bx || cal === 1'bz) fail("cal unknown at a sample");
            sample_vin = vin;
            sample_cal = cal;
            sample_top = (cal ? 0.0 : vin) + SHIFT;
        end
        // coarse SAR
        if (sar) begin
            if (sar_steps == 0) begin
                record_vin    = sample_vin;
                record_cal    = sample_cal;
                record_coarse = ideal_coarse(sample_top + sar_offset, sample_cal);
                record_index  = conversion_index;
                wire_errors   = 0;
                saw_code_32   = 1'b0;
            end
            if ((^code_a) === 1'bx) fail("code_a unknown in the SAR");
            sar_q <= #5 (sample_top + sar_offset > level(decode(code_a)));
            sar_steps++;
        end
        // fine cycle
        if (xfer && rst_int === 1'b0) begin
            int code;
            if (fine_steps == 0 && sar_steps == 0) fail("fine phase without a coarse SAR before it");
            sar_steps = 0;
            if (sample_vin != record_vin) fail("bench: input changed within a conversion");
            if ((^{code_a, code_b, en}) === 1'bx) fail("code_a, code_b or en unknown in a fine cycle");
            if (decode(code_a) != record_coarse - 1 || decode(code_b) != record_coarse + 2 || en !== 1'b1)
                wire_errors++;
            if (code_b == 6'b111111) saw_code_32 = 1'b1;
            if (fine_steps < FINE_CYCLES) q_record[fine_steps] = quant_q;
            code = decode(quant_q ? code_b : code_a);
            y2 = y2 + INT2_GAIN * y1;
            y1 = y1 + sample_top + loop_offset - level(code);
            fine_steps++;
        end
        sample_held = mode[0];
    end

    // RISING EDGE: quantizer
    always @(posedge clk) quant_q <= #5 (y2 + QUANTIZER_A1 * y1 > 0.0);

    // RESET
    always @(negedge rst_n) begin
        pending          = 0;
        sar_steps        = 0;
        fine_steps       = 0;
        conversion_index = 0;
        #1;
        if (dout !== 16'd0 || drdy !== 1'b0 || en !== 1'b0 || rst_int !== 1'b1 || cal !== 1'b0)
            fail($sformatf("reset values: dout=%h drdy=%b en=%b rst_int=%b cal=%b", dout, drdy, en, rst_int, cal));
    end

    // STIMULUS
    task automatic convert(input real v);
        vin = v;
        @(checked);
    endtask

    task automatic calibrate();
        @(checked);
    endtask

    task automatic release_reset(input real hold_ns);
        #(hold_ns) rst_n = 1'b1;
    endtask

    // reset at cycle `cycle` of conversion `conversion` after the release (0: calibration, -1: start-up wait)
    task automatic reset_at(input int conversion, input int cycle, input int phase_ns);
        int target;
        target = (conversion < 0) ? cycle : START_WAIT + 1 + 160 * conversion + cycle;
        repeat (target) @(posedge clk);
        #(phase_ns) rst_n = 1'b0;
    endtask

    int  reset_conversion [$];
    int  reset_cycle [$];
    int  reset_phase [$];

    initial begin
        loop_offset = 2.345e-3;
        #10 rst_n = 1'b0;
        #2290 rst_n = 1'b1;
        vin = 0.7;                    // pins carry a signal during the calibration, which must ignore them
        calibrate();

        // SWEEP ACROSS THE INPUT RANGE
        for (int i = 0; i <= 44; i++) convert(-1.1 + i * 0.05 + 0.000321 * (i % 7));
        convert(-1.1);
        convert(1.1);
        convert(0.0);

        // COARSE BOUNDARIES
        // a sample on level d is where the SAR's bit d flips: Vin = d units - 16 units - half a unit
        for (int d = 2; d <= 31; d++) begin
            real threshold;
            threshold = level(d) - SHIFT;
            convert(threshold - 1e-6);
            convert(threshold);
            convert(threshold + 1e-6);
        end

        // DAC CODE 32
        convert(1.0875 + 0.002);
        convert(1.099);

        // BEYOND THE INPUT RANGE
        convert(1.12);
        convert(1.13);
        convert(1.2);
        convert(1.25);
        convert(1.4);
        convert(-1.12);
        convert(-1.15);
        convert(-1.1625);
        convert(-1.19);
        convert(-1.2);
        convert(-1.22);
        convert(-1.25);
        convert(-1.4);
        convert(0.1);                 // back in range: no state left over from the over-range

        // RESET ACROSS A CONVERSION
        // start-up wait, calibration (sample, mid-SAR, codes set, mid-fine, code), then a normal conversion
        reset_conversion = '{-1, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1};
        reset_cycle      = '{ 2, 0, 3, 6, 7, 40, 157, 0, 1, 3, 5, 6, 7, 8, 75, 155, 156, 157, 158, 159, 100};
        reset_phase      = '{250, 750, 250, 750, 250, 600, 250, 250, 750, 750, 250, 750, 250, 750, 400, 250, 750, 250, 750, 250, 1};
        for (int r = 0; r < reset_cycle.size(); r++) begin
            rst_n = 1'b0;
            loop_offset = (r % 2 == 0) ? -3.1e-3 : 1.5e-3 + 0.25e-3 * r;
            // the latch offset moves the calibration's SAR to k = 15: the forced k = 16 must hold
            sar_offset  = (r == 10) ? -40e-3 : 0.0;
            vin = -0.4 + 0.037 * r;
            release_reset(1130);
            reset_at(reset_conversion[r], reset_cycle[r], reset_phase[r]);
            release_reset(2370);
            vin = 0.9 * ((r % 2 == 0) ? -1.0 : 1.0);
            calibrate();
            convert(0.1 + 0.01 * r);
            convert(-0.8 + 0.083 * r);
        end

        // CALIBRATION WITH A NEGATIVE OFFSET, THEN THE RANGE AGAIN
        rst_n = 1'b0;
        loop_offset = -4.9e-3;
        sar_offset  = 0.0;
        release_reset(3100);
        calibrate();
        for (int i = 0; i <= 11; i++) convert(-1.1 + i * 0.2);

        $display("%0d conversions checked, largest loop residue within +-1.1 V %.2f LSB", conversions_checked,
                 worst_residue);
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #2e8;
        fail("bench timed out");
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
