`timescale 1ns / 1ps

// Self-checking testbench of crobis_rnm on the hand-written tests/cases/crobis_rnm.params: the expected
// values below are worked out by hand from that file.
module tb_crobis_rnm;
    localparam real VRISE = 0.62;
    localparam real VFALL = 0.53;

    real  amplitude = 0.0;
    logic band = 1'b0;
    real  r_load = 20.0e3;
    real  c_load = 1.0e-12;
    real  vdc, p_in, p_out;
    logic pgood;

    real  vdc_1, p_in_1, p_out_1;
    logic pgood_1;

    crobis_rnm dut (.amplitude(amplitude), .band(band), .r_load(r_load), .c_load(c_load),
                    .vdc(vdc), .pgood(pgood), .p_in(p_in), .p_out(p_out));
    crobis_rnm dut_1 (.amplitude(amplitude), .band(1'b1), .r_load(r_load), .c_load(c_load),
                      .vdc(vdc_1), .pgood(pgood_1), .p_in(p_in_1), .p_out(p_out_1));

    int   errors = 0;
    real  v_assert = -1.0, v_release = -1.0;

    task automatic fail(input string what);
        $display("tb_crobis_rnm: FAIL at %.1f ns: %s", $realtime, what);
        errors++;
    endtask

    task automatic near(input string what, input real got, input real want, input real tol);
        if (!(got >= want - tol && got <= want + tol))
            fail($sformatf("%s = %g, want %g +- %g", what, got, want, tol));
    endtask

    // PGOOD is known from time zero on, and never asserted below the release threshold
    initial if ($isunknown(pgood) || $isunknown(pgood_1)) fail("PGOOD unknown at time zero");
    always @(pgood, pgood_1) if ($isunknown(pgood) || $isunknown(pgood_1)) fail("PGOOD unknown");
    always @(vdc) if (pgood === 1'b1 && vdc < VFALL) fail($sformatf("PGOOD asserted at VDC = %g V", vdc));

    always @(posedge pgood) if (v_assert < 0.0) v_assert = vdc;
    always @(negedge pgood) if (v_assert > 0.0 && v_release < 0.0) v_release = vdc;

    initial begin
        real t0, v63;

        // known answer below the limiter: 1.85 V open circuit behind 785 / 0.15^2 = 34.89 kohm into 20 kohm
        amplitude = 0.15;
        t0 = $realtime;
        v63 = 0.632 * 0.67409;
        wait (vdc >= v63);
        // tau = (34.89k || 20k) * 7 pF = 89.0 ns after a ring-up of 4.68 ns
        near("time to 63 % of VDC, ns", $realtime - t0, 89.0 + 4.68, 8.0);
        #1500;
        near("settled VDC, V", vdc, 0.67409, 0.5e-3);
        near("P_in, uW", p_in * 1e6, 33.89, 0.05);
        near("P_out, uW", p_out * 1e6, vdc * vdc / 20.0e3 * 1e6, 1e-6);
        near("band 1 settled VDC, V", vdc_1, 0.67409, 0.5e-3);
        if (pgood !== 1'b1) fail("PGOOD not asserted at 0.674 V");

        // the limiter holds VDC at its clip at four times the drive
        amplitude = 0.6;
        #2000;
        near("clipped VDC, V", vdc, 1.0635, 1e-6);

        // RF off: VDC decays through the load alone, tau = 20 kohm * 7 pF
        amplitude = 0.0;
        #3000;
        if (pgood !== 1'b0) fail("PGOOD still asserted after RF off");
        near("VDC after RF off, V", vdc, 0.0, 1e-3);

        // slow ramp up to 0.2 V and back down, 4 us each way
        v_assert = -1.0;
        v_release = -1.0;
        for (int k = 1; k <= 4000; k++) begin
            #1 amplitude = 0.2 * k / 4000.0;
        end
        #1000;
        if (vdc < 0.9) fail($sformatf("VDC only %g V at the top of the ramp", vdc));
        for (int k = 3999; k >= 0; k--) begin
            #1 amplitude = 0.2 * k / 4000.0;
        end
        #3000;
        if (v_assert < 0.0) fail("PGOOD never asserted on the ramp");
        if (v_release < 0.0) fail("PGOOD never released on the ramp");
        near("VDC at assertion, V", v_assert, VRISE, 2e-3);
        near("VDC at release, V", v_release, VFALL, 2e-3);
        near("hysteresis, V", v_assert - v_release, VRISE - VFALL, 4e-3);

        if (errors) $fatal(1, "tb_crobis_rnm: %0d checks failed", errors);
        $display("tb_crobis_rnm: PASS (assertion at %.4f V, release at %.4f V)", v_assert, v_release);
        $finish;
    end

    initial begin
        #20000;
        $fatal(1, "tb_crobis_rnm: did not finish in 20 us");
    end
endmodule
