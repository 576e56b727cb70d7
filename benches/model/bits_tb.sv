// Raw bits of the macro model, read on the falling edge of sw_clk as a consumer reads them.
`timescale 1ps/1fs

module bits_tb #(
    parameter real F_OSC_HZ = 210.0e6,
    parameter real F_EXT_HZ = 420.0e6,
    parameter real OMEGA_L = 8.0e7,
    parameter real AXIS_DEG = 90.0,
    parameter real RESTART_DEG = 0.0,
    parameter real KAPPA = 0.0,
    parameter real HOLD_DEG = -1.0,
    parameter real SWITCH_PERIOD_S = 200.0e-9,
    parameter integer CODE = 1,
    parameter integer BITS = 100000,
    parameter integer SEED = 1,
    parameter bit TRACE = 0
);

    localparam real SWITCH_PS = SWITCH_PERIOD_S * 1.0e12;

    reg  en = 1'b0;
    reg  sw_clk = 1'b0;
    wire rnd, osc_clk, div_clk;
    wire [3:0] trim = (4'b1 << CODE) - 4'b1;
    integer out, n;

    shil_trng_model #(
        .F_OSC_HZ(F_OSC_HZ), .F_EXT_HZ(F_EXT_HZ),
        .OMEGA_L0(OMEGA_L), .OMEGA_L1(OMEGA_L), .OMEGA_L2(OMEGA_L), .OMEGA_L3(OMEGA_L), .OMEGA_L4(OMEGA_L),
        .AXIS_DEG(AXIS_DEG), .RESTART_DEG(RESTART_DEG), .KAPPA(KAPPA), .HOLD_DEG(HOLD_DEG),
        .SWITCH_PERIOD_S(SWITCH_PERIOD_S), .SEED(SEED), .TRACE(TRACE)
    ) model (
        .en(en), .sw_clk(sw_clk), .cal(1'b0),
        .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]),
        .rnd(rnd), .osc_clk(osc_clk), .div_clk(div_clk)
    );

    // First closure 100 ns after en, as in the function bench
    initial begin
        out = $fopen("bits.txt", "w");
        #1000 en = 1'b1;
        #100000;
        for (n = 0; n < BITS; n = n + 1) begin
            sw_clk = 1'b1;
            #(SWITCH_PS / 2.0) sw_clk = 1'b0;
            $fwrite(out, "%0d", rnd);
            if (n % 100 == 99)
                $fwrite(out, "\n");
            #(SWITCH_PS / 2.0);
        end
        $fclose(out);
        $finish;
    end

endmodule
