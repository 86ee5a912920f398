// Reset test of zoom_ctrl: no output bit may be unknown once reset is applied, with unknown or random inputs.
`timescale 1ns / 1ps
module tb_reset;
    localparam int HOLD_CYCLES  = 5;
    localparam int AFTER_CYCLES = 400;   // start-up wait, calibration and the first conversion

    logic        clk = 1'bx, rst_n = 1'bx, sar_q = 1'bx, quant_q = 1'bx;
    logic [2:0]  mode;
    logic [5:0]  code_a, code_b;
    logic        cal, en, rst_int, drdy;
    logic [15:0] dout;
    logic [4:0]  coarse;
    logic [13:0] fine;

    zoom_ctrl dut (.*);

    int  x_outputs = 0;
    int  samples = 0;
    bit  running = 1'b0;
    bit  random_inputs = 1'b0;
    int  seed = 7;

    // UNKNOWN OUTPUT BITS
    task automatic count_unknown(input string where);
        logic [53:0] outputs;
        int bad;
        outputs = {mode, code_a, code_b, cal, en, rst_int, dout, drdy, coarse, fine};
        bad = 0;
        for (int i = 0; i < $bits(outputs); i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bad++;
        samples++;
        if (bad > 0) begin
            x_outputs += bad;
            $display("UNKNOWN t=%0d ns %s: %0d bits, mode=%b code_a=%b code_b=%b cal=%b en=%b rst_int=%b dout=%h drdy=%b coarse=%b fine=%b",
                     $time, where, bad, mode, code_a, code_b, cal, en, rst_int, dout, drdy, coarse, fine);
        end
    endtask

    // CLOCK
    always begin
        wait (running);
        #500 clk = 1'b1;
        #500 clk = 1'b0;
    end

    // RANDOM INPUTS
    always @(clk) if (random_inputs) begin
        #3;
        sar_q   = $urandom(seed) % 2;
        quant_q = $urandom(seed) % 2;
    end

    task automatic hold_and_release(input string name, input int release_phase_ns);
        #1 count_unknown({name, ", at reset"});
        repeat (HOLD_CYCLES) begin
            @(posedge clk) #1 count_unknown({name, ", rising edge in reset"});
            @(negedge clk) #1 count_unknown({name, ", falling edge in reset"});
        end
        @(posedge clk) #(release_phase_ns) rst_n = 1'b1;
        random_inputs = 1'b1;
        #1 count_unknown({name, ", at release"});
        repeat (AFTER_CYCLES) begin
            @(posedge clk) #1 count_unknown({name, ", rising edge after reset"});
            @(negedge clk) #1 count_unknown({name, ", falling edge after reset"});
        end
    endtask

    initial begin
        // EVERY INPUT UNKNOWN
        #100 rst_n = 1'b0;
        #200 running = 1'b1;
        hold_and_release("unknown inputs", 300);

        // RANDOM INPUTS, RESET MID-CONVERSION
        for (int trial = 0; trial < 6; trial++) begin
            repeat ($urandom(seed) % 160) @(posedge clk);
            #($urandom(seed) % 1000) rst_n = 1'b0;
            hold_and_release($sformatf("random inputs, trial %0d", trial), 1 + $urandom(seed) % 998);
        end

        // UNKNOWN INPUTS DURING A LATER RESET
        random_inputs = 1'b0;
        sar_q = 1'bx;
        quant_q = 1'bx;
        #250 rst_n = 1'bx;
        #100 rst_n = 1'b0;
        hold_and_release("unknown inputs and reset, later", 700);

        $display("%0d samples of %0d output bits", samples, 54);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end
endmodule
