`timescale 1ns / 1ps

// The parameters come from a plain text file of lines "band name value" ('#' starts a comment), written
// by bench/model.tcl. Its path is PARAM_FILE or the plusarg +crobis_params=PATH.
module crobis_rnm #(
    parameter string PARAM_FILE = "crobis_rnm.params",
    parameter real   L_COIL     = 0.39e-6,
    parameter real   Q_COIL     = 30.0,
    parameter real   R_SOURCE   = 50.0,
    parameter real   STEP_NS    = 0.5
) (
    input  real  amplitude,     // source open-circuit peak, V (P_av = amplitude^2 / 400 ohm)
    input  logic band,
    input  real  r_load,        // ohm
    input  real  c_load,        // F
    output real  vdc,
    output logic pgood,
    output real  p_in,          // W into RFP/RFN
    output real  p_out          // W into r_load
);
    localparam real PI = 3.14159265358979;
    localparam int  NAMES = 12;

    real    value [2][NAMES];
    bit     given [2][NAMES];
    logic   ready = 1'b0;
    string  file;
    logic   state = 1'b0;

    // parameters of the selected band
    real voc0, voc1, rout0, rout1, gin0, gin1, bin0, bin1, cout, vclip, vrise, vfall;
    assign voc0     = value[band][0];
    assign voc1     = value[band][1];
    assign rout0    = value[band][2];
    assign rout1    = value[band][3];
    assign gin0     = value[band][4];
    assign gin1     = value[band][5];
    assign bin0     = value[band][6];
    assign bin1     = value[band][7];
    assign cout     = value[band][8];
    assign vclip    = value[band][9];
    assign vrise    = value[band][10];
    assign vfall    = value[band][11];

    // source and coil
    real f, omega, r_coil;
    assign f      = band ? 434.0e6 : 402.0e6;
    assign omega  = 2.0 * PI * f;
    assign r_coil = omega * L_COIL / Q_COIL;

    // tank envelope: the drive at the pins rings up behind the source
    real envelope = 0.0;

    // rectifier as a Thevenin source, its input as an admittance, both fitted against the source peak
    // (V_oc and R_out as powers of it, since V_oc^2 / 4 R_out follows the available power)
    real v_oc, r_out, g_in, b_in;
    assign v_oc  = envelope > 1e-6 ? voc0 * $pow(envelope, voc1) : 0.0;
    assign r_out = envelope > 1e-6 ? max(rout0 * $pow(envelope, rout1), 1.0) : 1e12;
    assign g_in  = max(gin0 + gin1 * envelope, 1e-9);
    assign b_in  = bin0 + bin1 * envelope;

    // input power: the source loop at the band centre, the pins' admittance in series form
    real r_in, x_in, r_loop, x_loop, tau_ring;
    assign r_in     = g_in / (g_in * g_in + b_in * b_in);
    assign x_in     = -b_in / (g_in * g_in + b_in * b_in);
    assign r_loop   = R_SOURCE + r_coil + r_in;
    assign x_loop   = omega * L_COIL + x_in;
    assign p_in     = 0.5 * envelope * envelope * r_in / (r_loop * r_loop + x_loop * x_loop);
    assign tau_ring = 2.0 * L_COIL / r_loop;

    // output: the Thevenin source into R_L, held at the limiter's clip
    real vdc_settled, tau_on, tau_off;
    assign vdc_settled = min(v_oc * r_load / (r_load + r_out), vclip);
    assign tau_on      = (r_out * r_load / (r_out + r_load)) * (cout + c_load);
    assign tau_off     = r_load * (cout + c_load);
    assign p_out       = vdc * vdc / r_load;

    assign pgood = state;

    function automatic real max(input real a, input real b);
        return a > b ? a : b;
    endfunction

    function automatic real min(input real a, input real b);
        return a < b ? a : b;
    endfunction

    function automatic string name_of(input int n);
        case (n)
            0: return "voc0";
            1: return "voc1";
            2: return "rout0";
            3: return "rout1";
            4: return "gin0";
            5: return "gin1";
            6: return "bin0";
            7: return "bin1";
            8: return "cout";
            9: return "vclip";
            10: return "vrise";
            default: return "vfall";
        endcase
    endfunction

    function automatic bit finite(input real x);
        return x == x && x < 1e300 && x > -1e300;
    endfunction

    // parameter file
    initial begin
        string path, line, name, extra;
        int fd, count, number, b, k, found;
        real v;
        path = PARAM_FILE;
        void'($value$plusargs("crobis_params=%s", path));
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "crobis_rnm: cannot open the parameter file %s", path);
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            k = 0;
            while (k < line.len() && (line[k] == " " || line[k] == "\t")) k++;
            if (k >= line.len() || line[k] == "\n" || line[k] == "\r" || line[k] == "#") continue;
            count = $sscanf(line, "%d %s %f %s", b, name, v, extra);
            if (count != 3 || (b != 0 && b != 1))
                $fatal(1, "crobis_rnm: %s line %0d is not 'band name value': %s", path, number, line);
            if (!finite(v))
                $fatal(1, "crobis_rnm: %s line %0d: %s is not a finite number", path, number, name);
            found = -1;
            for (int n = 0; n < NAMES; n++) if (name_of(n) == name) found = n;
            if (found < 0) $fatal(1, "crobis_rnm: %s line %0d: unknown parameter %s", path, number, name);
            value[b][found] = v;
            given[b][found] = 1'b1;
        end
        $fclose(fd);
        file = path;
        #0;
        check_band();
        ready = 1'b1;
    end

    // a change of band at run time needs that band's parameters too
    always @(band) if (ready) check_band();

    task automatic check_band;
        if ($isunknown(band)) $fatal(1, "crobis_rnm: BAND is unknown");
        for (int n = 0; n < NAMES; n++)
            if (!given[band][n]) $fatal(1, "crobis_rnm: %s gives no %s for band %0d", file, name_of(n), band);
        if (value[band][11] >= value[band][10])
            $fatal(1, "crobis_rnm: %s band %0d: vfall must lie below vrise", file, band);
        if (value[band][9] <= value[band][10])
            $fatal(1, "crobis_rnm: %s band %0d: vclip must lie above vrise", file, band);
    endtask

    // time steps: exact exponential updates, so the step only samples the waveform
    initial vdc = 0.0;
    always begin
        #(STEP_NS);
        if (ready) begin
            envelope = amplitude + (envelope - amplitude) * $exp(-STEP_NS * 1e-9 / tau_ring);
            #0;
            if (vdc < v_oc) vdc = vdc_settled + (vdc - vdc_settled) * $exp(-STEP_NS * 1e-9 / tau_on);
            else vdc = vdc * $exp(-STEP_NS * 1e-9 / tau_off);
            if (vdc >= vrise) state = 1'b1;
            else if (vdc <= vfall) state = 1'b0;
        end
    end
endmodule
