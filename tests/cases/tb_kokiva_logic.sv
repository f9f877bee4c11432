`timescale 1ns / 1ps

// Self-checking testbench of the sequencer around the ideal real-number model
module tb_kokiva_logic;

    localparam real FullScaleUa = 16.0;
    localparam real LsbUa       = 0.125;
    localparam int  Cases       = 100;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        x_ua = 0.0;
    real        icm_ua = 0.0;
    logic [7:0] code;
    logic       valid;

    kokiva_model dut (
        .clk(clk), .rst_n(rst_n), .x_ua(x_ua), .icm_ua(icm_ua), .code(code), .valid(valid)
    );

    always #100 clk = ~clk;

    // inputs
    // Code centres across full scale, pairs 1/8 LSB either side of the first decision's
    // thresholds (x = +/-4 uA), a spread of codes, then both ends and both over-range clamps.
    real inputs [Cases];

    initial begin
        for (int i = 0; i < 64; i++)
            inputs[i] = -FullScaleUa + (4 * i + 2.5) * LsbUa - 0.25 * LsbUa;
        inputs[64] = 4.0 - LsbUa / 8;
        inputs[65] = 4.0 + LsbUa / 8;
        inputs[66] = -4.0 - LsbUa / 8;
        inputs[67] = -4.0 + LsbUa / 8;
        for (int i = 68; i < 96; i++)
            inputs[i] = -FullScaleUa + (9 * (i - 68) + 3.375) * LsbUa;
        inputs[96] = -15.95;
        inputs[97] = 15.95;
        inputs[98] = -16.4;
        inputs[99] = 16.4;
    end

    function automatic int ideal(real x);
        int value;
        value = $floor(128.0 * (x / FullScaleUa + 1.0) + 0.25);
        return value < 0 ? 0 : (value > 255 ? 255 : value);
    endfunction

    // conversions
    // The input is held through each frame; the code of frame k is checked at its valid pulse.
    int failures = 0;
    int checked = 0;

    initial begin
        repeat (4) @(negedge clk);
        rst_n = 1'b1;

        for (int k = 0; k < Cases; k++) begin
            x_ua = inputs[k];
            @(posedge valid);
            #1;
            checked++;
            if (code !== ideal(inputs[k])) begin
                failures++;
                $display("case %0d: x = %.4f uA gave %0d, expected %0d", k, inputs[k], code, ideal(inputs[k]));
            end
        end

        $display("checked = %0d", checked);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
