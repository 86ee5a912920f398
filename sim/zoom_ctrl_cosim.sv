// Wrapper of zoom_ctrl for ngspice's d_cosim on Icarus (benches only; the product is rtl/zoom_ctrl.sv).
// d_cosim takes one input vector and one output vector, mapped in declaration order, MSB first. On this machine it
// passes at most 32 output bits (33 stalled ngspice) and one Icarus simulation per ngspice run, so the wires that
// drive the analog blocks go out on dq, and the converter's result is written by this wrapper, at the end of every
// conversion, to conversions.txt in the run folder: one line per conversion, read by the benches' post script.
`timescale 1ns / 1ps
module zoom_ctrl_cosim (
    input  logic [3:0]  din,    // {clk, rst_n, sar_q, quant_q}
    output logic [18:0] dq      // {mode[2:0], code_a[5:0], code_b[5:0], cal, en, rst_int, drdy}
);
    logic [2:0]  mode;
    logic [5:0]  code_a, code_b;
    logic        cal, en, rst_int, drdy;
    logic [15:0] dout;
    logic [4:0]  coarse;
    logic [13:0] fine;
    zoom_ctrl u_ctrl (
        .clk(din[3]), .rst_n(din[2]), .sar_q(din[1]), .quant_q(din[0]),
        .mode, .code_a, .code_b, .cal, .en, .rst_int, .dout, .drdy, .coarse, .fine
    );
    assign dq = {mode, code_a, code_b, cal, en, rst_int, drdy};

    // one line per conversion, written at the start of cycle 159, once the code is formed
    integer fd, nconv;
    initial begin
        fd = $fopen("conversions.txt", "w");
        nconv = 0;
        $fwrite(fd, "# index t_ns kind k fine dout offset_q2\n");
        $fflush(fd);
    end
    always @(posedge din[3]) begin
        if (u_ctrl.started && u_ctrl.cyc == 8'd158) begin
            $fwrite(fd, "%0d %0d %0d %0d %0d %0d %0d\n", nconv, $rtoi($realtime), u_ctrl.kind, coarse, fine,
                    $signed(dout), u_ctrl.offset);
            $fflush(fd);
            nconv = nconv + 1;
        end
    end
endmodule
