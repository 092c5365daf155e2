`timescale 1ns / 1ps

// Runs crobis_rnm for the model bench: a sweep of available power, then the source peak that puts
// -12 dBm into the pins and the settled point there. Plusargs: +crobis_params=PATH +band=0|1.
module run_crobis_rnm;
    localparam real P_TARGET = 63.0957e-6;

    real  amplitude = 0.0;
    logic band = 1'b0;
    real  r_load = 20.0e3;
    real  c_load = 1.0e-12;
    real  vdc, p_in, p_out;
    logic pgood;

    crobis_rnm dut (.amplitude(amplitude), .band(band), .r_load(r_load), .c_load(c_load),
                    .vdc(vdc), .pgood(pgood), .p_in(p_in), .p_out(p_out));

    initial begin
        int  b;
        real dbm, low, high;
        if (!$value$plusargs("band=%d", b) || (b != 0 && b != 1))
            $fatal(1, "run_crobis_rnm: +band=0 or +band=1 is needed");
        band = b;

        // available power -40 to +10 dBm in 0.25 dB steps, 1 us each
        for (int k = 0; k <= 200; k++) begin
            dbm = -40.0 + 0.25 * k;
            amplitude = $sqrt(400.0 * 1e-3 * $pow(10.0, dbm / 10.0));
            #1000;
            $display("sweep %.2f %.6e %.6e %.6e %.6e", dbm, amplitude, p_in, p_out, vdc);
        end

        // P_in rises with the source peak: bisection on the settled envelope
        low = 0.0;
        high = 4.0;
        repeat (40) begin
            amplitude = 0.5 * (low + high);
            #200;
            if (p_in < P_TARGET) low = amplitude;
            else high = amplitude;
        end
        amplitude = 0.5 * (low + high);
        #4000;
        $display("point %.6e %.6e %.6e %.6e", amplitude, p_in, p_out, vdc);
        $finish;
    end
endmodule
