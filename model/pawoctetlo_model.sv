// Real-number model of pawoctetlo: the eight output phases and amplitudes against
// flo, trim code and VDD. The chain is solved as phasors at flo and 3 flo: the LO
// source into both shifter branches with the buffers' input admittance, each buffer's
// gain, delay and third harmonic, and both polyphase filters into Cc and the mixer
// bases. Each output is rebuilt from its two harmonics and its zero crossing is found
// by Newton iteration, as the transistor benches take it from the waveform.

`timescale 1ns / 1ps

module pawoctetlo_model (
    input  logic [3:0] trim,
    input  real        flo_hz,
    input  real        vdd_v,
    output real        tau_hp_s, tau_lp_s, tau_ppf1_s, tau_ppf2_s,
    output real        phase_err_deg,
    output real        amp_imb_db,
    output real        swing_mv,
    output logic       valid
);

    // Parameter indices
    localparam int R_UNIT = 0, C_COUPLE = 1;
    localparam int HP_BASE = 2, HP_BIT = 3, HP_NODE = 7;
    localparam int LP_BASE = 8, LP_BIT = 9, BLOCK = 13;
    localparam int A1_BASE = 14, A2_BASE = 19, B1_BASE = 24, B2_BASE = 29;
    localparam int NODE_A = 34, NODE_B = 38;
    localparam int BUFFER_A = 42, BUFFER_B = 48;
    localparam int G_IN = 0, C_IN = 1, GAIN = 2, DELAY = 3, H3 = 4, H3_PHASE = 5;
    localparam int G_BASE = 54, C_BASE = 55;
    localparam int FLO_REF = 56, VDD_REF = 57;
    localparam int SHAPE = 58;
    localparam int HP_NODE_BIT = 100;
    localparam int NODE_BIT_A = 104, NODE_BIT_B = 112;
    localparam int LEVEL_A = 120, LEVEL_B = 125;
    localparam int C_OUTPUT = 130;
    localparam int COUNT = 131;

    // Fixed parts of the chain
    localparam real PI = 3.14159265358979323846;
    localparam real SOURCE_AMP = 0.4;
    localparam real SOURCE_R = 50.0;
    localparam real SOURCE_C = 20e-12;
    localparam real PIN_BIAS_R = 5.0e3;
    localparam real LP_BIAS_R = 20.0e3;
    localparam real FILTER_BIAS_R = 20.0e3;
    localparam real STAGE1_UNITS = 2.5;
    localparam real STAGE2_UNITS = 4.0;

    real   p [0:COUNT-1];
    string names [0:COUNT-1];

    real phase_deg [0:7];
    real gate_r [0:1];
    real gate_i [0:1];
    real out_r [0:7];
    real out_i [0:7];
    real out3_r [0:7];
    real out3_i [0:7];
    real amplitude_v [0:7];
    real step_deg [0:7];

    task automatic name_parameters;
        integer i;
        string buffer_names [0:5];
        string shape_names [0:13];
        buffer_names[0] = "gin";
        buffer_names[1] = "cin";
        buffer_names[2] = "gain";
        buffer_names[3] = "delay_deg";
        buffer_names[4] = "h3";
        buffer_names[5] = "h3_deg";
        for (i = 0; i < 6; i++) begin
            shape_names[i] = {buffer_names[i], "_a"};
            shape_names[6 + i] = {buffer_names[i], "_b"};
        end
        shape_names[12] = "gbase";
        shape_names[13] = "cbase";
        names[R_UNIT] = "r_unit_ohm";
        names[C_COUPLE] = "c_couple";
        names[C_OUTPUT] = "c_output";
        names[HP_BASE] = "c_hp_base";
        names[HP_NODE] = "c_hp_node_base";
        names[LP_BASE] = "c_lp_base";
        names[BLOCK] = "c_block";
        names[A1_BASE] = "c_a1_base";
        names[A2_BASE] = "c_a2_base";
        names[B1_BASE] = "c_b1_base";
        names[B2_BASE] = "c_b2_base";
        for (i = 0; i < 4; i++) begin
            names[HP_BIT + i] = $sformatf("c_hp_bit%0d", i);
            names[LP_BIT + i] = $sformatf("c_lp_bit%0d", i);
            names[HP_NODE_BIT + i] = $sformatf("c_hp_node_bit%0d", i);
            names[NODE_BIT_A + i] = $sformatf("c_a_m_bit%0d", i);
            names[NODE_BIT_A + 4 + i] = $sformatf("c_a_o_bit%0d", i);
            names[NODE_BIT_B + i] = $sformatf("c_b_m_bit%0d", i);
            names[NODE_BIT_B + 4 + i] = $sformatf("c_b_o_bit%0d", i);
            names[A1_BASE + 1 + i] = $sformatf("c_a1_bit%0d", i);
            names[A2_BASE + 1 + i] = $sformatf("c_a2_bit%0d", i);
            names[B1_BASE + 1 + i] = $sformatf("c_b1_bit%0d", i);
            names[B2_BASE + 1 + i] = $sformatf("c_b2_bit%0d", i);
        end
        names[NODE_A] = "c_a_n";
        names[NODE_A + 1] = "c_a_m_base";
        names[NODE_A + 2] = "c_a_o_base";
        names[NODE_A + 3] = "c_a_out";
        names[NODE_B] = "c_b_n";
        names[NODE_B + 1] = "c_b_m_base";
        names[NODE_B + 2] = "c_b_o_base";
        names[NODE_B + 3] = "c_b_out";
        for (i = 0; i < 6; i++) begin
            names[BUFFER_A + i] = {buffer_names[i], "_a"};
            names[BUFFER_B + i] = {buffer_names[i], "_b"};
        end
        for (i = 0; i < 2; i++) begin
            names[(i == 0 ? LEVEL_A : LEVEL_B)] = i == 0 ? "gate_a" : "gate_b";
            names[(i == 0 ? LEVEL_A : LEVEL_B) + 1] = i == 0 ? "gain_slope_a" : "gain_slope_b";
            names[(i == 0 ? LEVEL_A : LEVEL_B) + 2] = i == 0 ? "delay_slope_a" : "delay_slope_b";
            names[(i == 0 ? LEVEL_A : LEVEL_B) + 3] = i == 0 ? "h3_slope_a" : "h3_slope_b";
            names[(i == 0 ? LEVEL_A : LEVEL_B) + 4] = i == 0 ? "h3_deg_slope_a" : "h3_deg_slope_b";
        end
        names[G_BASE] = "gbase";
        names[C_BASE] = "cbase";
        names[FLO_REF] = "flo_ref_hz";
        names[VDD_REF] = "vdd_ref_v";
        for (i = 0; i < 14; i++) begin
            names[SHAPE + 3 * i] = {shape_names[i], "_df1"};
            names[SHAPE + 3 * i + 1] = {shape_names[i], "_df2"};
            names[SHAPE + 3 * i + 2] = {shape_names[i], "_dv"};
        end
        for (i = 0; i < COUNT; i++) p[i] = 0.0;
    endtask

    function automatic bit set_parameter(input string name, input real value);
        integer i;
        for (i = 0; i < COUNT; i++)
            if (names[i] == name) begin
                p[i] = value;
                return 1'b1;
            end
        return 1'b0;
    endfunction

    task automatic default_value(input string name, input real value);
        if (!set_parameter(name, value)) $fatal(1, "model default %s has no parameter", name);
    endtask

    // Typical parameters in SI units, the shapes per 250 MHz and per V, written by
    // model/defaults.tcl. They come from "tclsh benches/model.tcl --parameters" run
    // by signoff sim at tt (1.2 V, 27 C, code 7, extracted lo_array) into
    // build/model/typical/tt_2750, and the shapes from the runs beside it at 2.5 and
    // 3.0 GHz and at 1.08 and 1.32 V.
    task automatic defaults;
        // from make model-defaults on commit 7f696dc
        default_value("r_unit_ohm", 228.8375);
        default_value("c_couple", 1.0025871e-12);
        default_value("c_output", 7.0329569e-13);
        default_value("c_block", 1.9552336e-12);
        default_value("c_hp_base", 6.6093486e-13);
        default_value("c_hp_bit0", 2.0327353e-14);
        default_value("c_hp_bit1", 4.0149426e-14);
        default_value("c_hp_bit2", 7.7707281e-14);
        default_value("c_hp_bit3", 1.5417653e-13);
        default_value("c_hp_node_base", 6.2589332e-14);
        default_value("c_hp_node_bit0", -2.9395992e-15);
        default_value("c_hp_node_bit1", -4.1720363e-15);
        default_value("c_hp_node_bit2", -7.0375228e-15);
        default_value("c_hp_node_bit3", -1.2817961e-14);
        default_value("c_lp_base", 2.5033501e-13);
        default_value("c_lp_bit0", 8.1838659e-15);
        default_value("c_lp_bit1", 1.6947912e-14);
        default_value("c_lp_bit2", 3.5081852e-14);
        default_value("c_lp_bit3", 7.0857062e-14);
        default_value("c_a1_base", 9.2982596e-14);
        default_value("c_a1_bit0", 2.3725384e-15);
        default_value("c_a1_bit1", 4.654518e-15);
        default_value("c_a1_bit2", 9.0765739e-15);
        default_value("c_a1_bit3", 1.7556981e-14);
        default_value("c_a2_base", 5.1253498e-14);
        default_value("c_a2_bit0", 5.0843191e-16);
        default_value("c_a2_bit1", 2.6656806e-15);
        default_value("c_a2_bit2", 5.209205e-15);
        default_value("c_a2_bit3", 9.562457e-15);
        default_value("c_b1_base", 9.2983585e-14);
        default_value("c_b1_bit0", 2.3724981e-15);
        default_value("c_b1_bit1", 4.6544581e-15);
        default_value("c_b1_bit2", 9.0764846e-15);
        default_value("c_b1_bit3", 1.7556846e-14);
        default_value("c_b2_base", 5.1254606e-14);
        default_value("c_b2_bit0", 5.0836022e-16);
        default_value("c_b2_bit1", 2.6654448e-15);
        default_value("c_b2_bit2", 5.2087278e-15);
        default_value("c_b2_bit3", 9.5617157e-15);
        default_value("c_a_m_base", 3.1398937e-14);
        default_value("c_a_m_bit0", 2.6927935e-15);
        default_value("c_a_m_bit1", 1.8631425e-15);
        default_value("c_a_m_bit2", 2.8132668e-15);
        default_value("c_a_m_bit3", 5.0602683e-15);
        default_value("c_a_o_base", 1.8434251e-14);
        default_value("c_a_o_bit0", -1.1648142e-16);
        default_value("c_a_o_bit1", 2.6864624e-15);
        default_value("c_a_o_bit2", 3.9703756e-15);
        default_value("c_a_o_bit3", 5.9681469e-15);
        default_value("c_b_m_base", 3.1398605e-14);
        default_value("c_b_m_bit0", 2.6928221e-15);
        default_value("c_b_m_bit1", 1.8632076e-15);
        default_value("c_b_m_bit2", 2.8133897e-15);
        default_value("c_b_m_bit3", 5.0604474e-15);
        default_value("c_b_o_base", 1.8433477e-14);
        default_value("c_b_o_bit0", -1.1645863e-16);
        default_value("c_b_o_bit1", 2.6865159e-15);
        default_value("c_b_o_bit2", 3.9704856e-15);
        default_value("c_b_o_bit3", 5.9683087e-15);
        default_value("gate_a", 0.22302826);
        default_value("gin_a", -8.5890505e-06);
        default_value("cin_a", 6.9861615e-14);
        default_value("gain_a", 5.220635);
        default_value("delay_deg_a", 10.399576);
        default_value("h3_a", 0.0019040725);
        default_value("h3_deg_a", 153.35904);
        default_value("gate_b", 0.21360562);
        default_value("gin_b", -9.0606499e-06);
        default_value("cin_b", 6.9659367e-14);
        default_value("gain_b", 5.3209519);
        default_value("delay_deg_b", 10.467939);
        default_value("h3_b", 0.0017848336);
        default_value("h3_deg_b", 152.86572);
        default_value("gbase", 0.00020248174);
        default_value("cbase", 4.9342909e-15);
        default_value("gain_slope_a", -0.42633283);
        default_value("delay_slope_a", -0.14723752);
        default_value("h3_slope_a", 1.539407);
        default_value("h3_deg_slope_a", 1.8269499);
        default_value("gain_slope_b", -0.412074);
        default_value("delay_slope_b", -0.16074466);
        default_value("h3_slope_b", 1.5742015);
        default_value("h3_deg_slope_b", 1.8133189);
        default_value("c_a_n", 1.2695975e-14);
        default_value("c_a_out", 6.9092e-15);
        default_value("c_b_n", 1.269598e-14);
        default_value("c_b_out", 6.9091975e-15);
        default_value("flo_ref_hz", 2.75e+09);
        default_value("vdd_ref_v", 1.2);
        default_value("gin_a_df1", -3.5270042e-05);
        default_value("gin_a_df2", 5.573055e-07);
        default_value("gin_a_dv", -1.8563493e-05);
        default_value("gin_b_df1", -3.6944498e-05);
        default_value("gin_b_df2", -1.09521e-08);
        default_value("gin_b_dv", -1.9035594e-05);
        default_value("cin_a_df1", 1.396065e-16);
        default_value("cin_a_df2", 4.184395e-16);
        default_value("cin_a_dv", -4.0409375e-15);
        default_value("cin_b_df1", 1.02005e-16);
        default_value("cin_b_df2", 5.27146e-16);
        default_value("cin_b_dv", -4.1884167e-15);
        default_value("gain_a_df1", -0.16323258);
        default_value("gain_a_df2", -0.35909397);
        default_value("gain_a_dv", 1.4586973);
        default_value("gain_b_df1", -0.17513329);
        default_value("gain_b_df2", -0.38111639);
        default_value("gain_b_dv", 1.48512);
        default_value("delay_deg_a_df1", 25.760142);
        default_value("delay_deg_a_df2", -1.7353393);
        default_value("delay_deg_a_dv", 2.4564896);
        default_value("delay_deg_b_df1", 26.0197);
        default_value("delay_deg_b_df2", -1.5956669);
        default_value("delay_deg_b_dv", 2.4248957);
        default_value("h3_a_df1", -0.0010474715);
        default_value("h3_a_df2", 0.0030835194);
        default_value("h3_a_dv", 0.00019119051);
        default_value("h3_b_df1", -0.0010476422);
        default_value("h3_b_df2", 0.0028290909);
        default_value("h3_b_dv", 0.00019158569);
        default_value("h3_deg_a_df1", 90.190961);
        default_value("h3_deg_a_df2", 35.370356);
        default_value("h3_deg_a_dv", 4.8007028);
        default_value("h3_deg_b_df1", 89.745425);
        default_value("h3_deg_b_df2", 34.985046);
        default_value("h3_deg_b_dv", 4.6552361);
        default_value("gbase_df1", 2.0673e-07);
        default_value("gbase_df2", 1.7965e-07);
        default_value("gbase_dv", -7.8858333e-07);
        default_value("cbase_df1", 2.980235e-17);
        default_value("cbase_df2", 3.740905e-17);
        default_value("cbase_dv", -1.8373333e-16);
    endtask

    task automatic load_file(input string path);
        integer fd, count;
        string name;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model parameter file %s cannot be read", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", name, value);
            if (count == 2) begin
                if (!set_parameter(name, value))
                    $fatal(1, "model parameter file %s: unknown name %s", path, name);
            end else if (count != -1) begin
                $fatal(1, "model parameter file %s: line after %s is not a name and a number",
                       path, name);
            end
        end
        $fclose(fd);
    endtask

    // Complex arithmetic on (re, im)
    task automatic cmul(input real ar, ai, br, bi, output real cr, ci);
        cr = ar * br - ai * bi;
        ci = ar * bi + ai * br;
    endtask

    task automatic cdiv(input real ar, ai, br, bi, output real cr, ci);
        real norm;
        norm = br * br + bi * bi;
        if (norm == 0.0) $fatal(1, "division by a zero phasor");
        cr = (ar * br + ai * bi) / norm;
        ci = (ai * br - ar * bi) / norm;
    endtask

    // Reciprocal
    task automatic cinv(input real ar, ai, output real cr, ci);
        cdiv(1.0, 0.0, ar, ai, cr, ci);
    endtask

    // A quantity of the buffers or the load at the present flo and VDD
    function automatic real shaped(input int index);
        real x;
        int shape;
        if (index >= BUFFER_A && index < BUFFER_A + 6) shape = index - BUFFER_A;
        else if (index >= BUFFER_B && index < BUFFER_B + 6) shape = 6 + index - BUFFER_B;
        else if (index == G_BASE) shape = 12;
        else shape = 13;
        x = (flo_hz - p[FLO_REF]) / 250e6;
        return p[index] + p[SHAPE + 3 * shape] * x + p[SHAPE + 3 * shape + 1] * x * x
               + p[SHAPE + 3 * shape + 2] * (vdd_v - p[VDD_REF]);
    endfunction

    function automatic real trimmed(input int base, input int bits = -1);
        real c;
        int i;
        c = p[base];
        if (bits < 0) bits = base + 1;
        for (i = 0; i < 4; i++) if (trim[i]) c += p[bits + i];
        return c;
    endfunction

    // Augmented system, row-major with five columns
    real ar [0:19];
    real ai [0:19];
    real xr [0:3];
    real xi [0:3];

    task automatic solve4;
        integer row, col, k, pivot;
        real fr, fi, tr, ti, best, size;
        for (col = 0; col < 4; col++) begin
            pivot = col;
            best = 0.0;
            for (row = col; row < 4; row++) begin
                size = ar[5 * row + col] * ar[5 * row + col] + ai[5 * row + col] * ai[5 * row + col];
                if (size > best) begin
                    best = size;
                    pivot = row;
                end
            end
            if (best == 0.0) $fatal(1, "filter equations are singular");
            for (k = 0; k < 5; k++) begin
                tr = ar[5 * col + k];
                ti = ai[5 * col + k];
                ar[5 * col + k] = ar[5 * pivot + k];
                ai[5 * col + k] = ai[5 * pivot + k];
                ar[5 * pivot + k] = tr;
                ai[5 * pivot + k] = ti;
            end
            for (row = 0; row < 4; row++) begin
                if (row != col) begin
                    cdiv(ar[5 * row + col], ai[5 * row + col], ar[5 * col + col], ai[5 * col + col],
                         fr, fi);
                    for (k = col; k < 5; k++) begin
                        cmul(fr, fi, ar[5 * col + k], ai[5 * col + k], tr, ti);
                        ar[5 * row + k] = ar[5 * row + k] - tr;
                        ai[5 * row + k] = ai[5 * row + k] - ti;
                    end
                end
            end
        end
        for (row = 0; row < 4; row++) begin
            cdiv(ar[5 * row + 4], ai[5 * row + 4], ar[5 * row + row], ai[5 * row + row], tr, ti);
            xr[row] = tr;
            xi[row] = ti;
        end
    endtask

    // Polyphase filter, odd mode (n3 = -n1, second input pair at VCM), n1 = 1.
    // Returns the outputs of branches 1 and 2 at the mixer side of Cc and the
    // admittance into n1.
    task automatic filter(input real omega, input int stage1, input int stage2,
                          input int node, output real out1r, out1i, out2r, out2i,
                          output real yinr, yini);
        real g1, y1, g2, y2, ym, yo_r, yo_i, ylr, yli, ycc, sr, si, tr, ti;
        integer r, node_bits;
        g1 = 1.0 / (STAGE1_UNITS * p[R_UNIT]);
        g2 = 1.0 / (STAGE2_UNITS * p[R_UNIT]);
        y1 = omega * trimmed(stage1);
        y2 = omega * trimmed(stage2);
        node_bits = node == NODE_A ? NODE_BIT_A : NODE_BIT_B;
        ym = omega * trimmed(node + 1, node_bits);

        // Cc into the base: load seen at o, and the divider to OUT
        ycc = omega * p[C_OUTPUT];
        ylr = shaped(G_BASE);
        yli = omega * (shaped(C_BASE) + p[node + 3]);
        cmul(0.0, ycc, ylr, yli, tr, ti);
        cdiv(tr, ti, ylr, yli + ycc, yo_r, yo_i);
        yo_i += omega * trimmed(node + 2, node_bits + 4);

        for (r = 0; r < 20; r++) begin
            ar[r] = 0.0;
            ai[r] = 0.0;
        end
        // unknowns m1, m2, o1, o2; m3 = -m1, m4 = -m2, o3 = -o1, o4 = -o2
        ar[0] = -(g1 + g2); ai[0] = -(y1 + y2 + ym);
        ar[2] = g2; ai[3] = y2; ar[4] = -g1;
        ar[6] = -(g1 + g2); ai[6] = -(y1 + y2 + ym);
        ar[8] = g2; ai[7] = -y2; ai[9] = -y1;
        ar[10] = g2; ai[11] = -y2; ar[12] = -(g2 + yo_r); ai[12] = -(y2 + yo_i);
        ar[16] = g2; ai[15] = y2; ar[18] = -(g2 + yo_r); ai[18] = -(y2 + yo_i);
        solve4();

        // OUT through Cc
        cdiv(0.0, ycc, ylr, yli + ycc, sr, si);
        cmul(xr[2], xi[2], sr, si, out1r, out1i);
        cmul(xr[3], xi[3], sr, si, out2r, out2i);

        // admittance into n1: R1 to m1, C1 to m2, bias, node
        yinr = g1 * (1.0 - xr[0]) + y1 * xi[1] + 1.0 / FILTER_BIAS_R;
        yini = -g1 * xi[0] + y1 * (1.0 - xr[1]) + omega * p[node];
    endtask

    // Rising zero crossing of a cos(t + pa) + b cos(3t + pb) near the fundamental's
    function automatic real crossing(input real a, pa, b, pb);
        real t, f, slope;
        int i;
        t = -PI / 2.0 - pa;
        for (i = 0; i < 30; i++) begin
            f = a * $cos(t + pa) + b * $cos(3.0 * t + pb);
            slope = -a * $sin(t + pa) - 3.0 * b * $sin(3.0 * t + pb);
            if (slope <= 0.0) $fatal(1, "output has no rising crossing near its fundamental's");
            t -= f / slope;
        end
        return t;
    endfunction

    function automatic real half_range(input real a, pa, b, pb);
        real high, low, v;
        int i;
        high = -1.0e9;
        low = 1.0e9;
        for (i = 0; i < 720; i++) begin
            v = a * $cos(2.0 * PI * i / 720 + pa) + b * $cos(6.0 * PI * i / 720 + pb);
            if (v > high) high = v;
            if (v < low) low = v;
        end
        return (high - low) / 2.0;
    endfunction

    function automatic real wrap360(input real x);
        real y;
        y = x - 360.0 * $floor(x / 360.0);
        return y;
    endfunction

    task automatic evaluate;
        real omega, r_hp, r_lp, c_s, c_lp, c_block;
        real yar, yai, ybr, ybi, zr, zi, tr, ti, ur, ui;
        real z_hp_r, z_hp_i, z_lp_r, z_lp_i, y_pin_r, y_pin_i, z_pin_r, z_pin_i;
        real pin_r, pin_i, hp_r, hp_i, lp_r, lp_i;
        real v1r, v1i, v3r, v3i, gain, delay, h3, h3_phase, mag, arg;
        real o1r, o1i, o2r, o2i, yinr, yini, n1r, n1i, ycc;
        real a, pa, b, pb, largest, smallest, swing, worst;
        real decibels;
        int path, harmonic, k, buffer, stage1, stage2, node, first, level;

        omega = 2.0 * PI * flo_hz;
        r_hp = 2.0 * p[R_UNIT] / 3.0;
        r_lp = p[R_UNIT] / 3.0;
        c_s = trimmed(HP_BASE);
        c_lp = trimmed(LP_BASE);
        c_block = p[BLOCK];

        // gate admittance of each buffer with its node's wiring
        yar = shaped(BUFFER_A + G_IN);
        yai = omega * (shaped(BUFFER_A + C_IN) + trimmed(HP_NODE, HP_NODE_BIT));
        ybr = shaped(BUFFER_B + G_IN) + 1.0 / LP_BIAS_R;
        ybi = omega * (shaped(BUFFER_B + C_IN) + c_lp);

        tau_hp_s = r_hp * (c_s + shaped(BUFFER_A + C_IN) + trimmed(HP_NODE, HP_NODE_BIT));
        tau_lp_s = r_lp / (1.0 / (c_lp + shaped(BUFFER_B + C_IN)) + 1.0 / c_block);
        tau_ppf1_s = STAGE1_UNITS * p[R_UNIT] * (trimmed(A1_BASE) + trimmed(B1_BASE)) / 2.0;
        tau_ppf2_s = STAGE2_UNITS * p[R_UNIT] * (trimmed(A2_BASE) + trimmed(B2_BASE)) / 2.0;

        // high-pass branch: series C into R to VB beside the gate
        cinv(1.0 / r_hp + yar, yai, zr, zi);
        z_hp_r = zr;
        z_hp_i = zi - 1.0 / (omega * c_s);
        cdiv(zr, zi, z_hp_r, z_hp_i, hp_r, hp_i);

        // low-pass branch: blocking C and R into the shunt C and the gate
        cinv(ybr, ybi, zr, zi);
        z_lp_r = zr + r_lp;
        z_lp_i = zi - 1.0 / (omega * c_block);
        cdiv(zr, zi, z_lp_r, z_lp_i, lp_r, lp_i);

        // pin against the 50 ohm source, per side of the differential
        cinv(z_hp_r, z_hp_i, tr, ti);
        cinv(z_lp_r, z_lp_i, ur, ui);
        y_pin_r = tr + ur + 1.0 / PIN_BIAS_R;
        y_pin_i = ti + ui;
        cinv(y_pin_r, y_pin_i, z_pin_r, z_pin_i);
        cdiv(SOURCE_AMP * z_pin_r, SOURCE_AMP * z_pin_i,
             z_pin_r + SOURCE_R, z_pin_i - 1.0 / (omega * SOURCE_C), pin_r, pin_i);
        cmul(pin_r, pin_i, hp_r, hp_i, tr, ti);
        gate_r[0] = tr;
        gate_i[0] = ti;
        cmul(pin_r, pin_i, lp_r, lp_i, tr, ti);
        gate_r[1] = tr;
        gate_i[1] = ti;

        for (path = 0; path < 2; path++) begin
            buffer = path == 0 ? BUFFER_A : BUFFER_B;
            stage1 = path == 0 ? A1_BASE : B1_BASE;
            stage2 = path == 0 ? A2_BASE : B2_BASE;
            node = path == 0 ? NODE_A : NODE_B;

            // buffer output, differential, at flo and 3 flo; gain, delay and
            // harmonic follow the gate level in dB about the measured point
            level = path == 0 ? LEVEL_A : LEVEL_B;
            decibels = 20.0 * $log10($sqrt(gate_r[path] ** 2 + gate_i[path] ** 2) / p[level]);
            gain = shaped(buffer + GAIN) * 10.0 ** (p[level + 1] * decibels / 20.0);
            delay = (shaped(buffer + DELAY) + p[level + 2] * decibels) * PI / 180.0;
            cmul(gate_r[path], gate_i[path], gain * $cos(delay), -gain * $sin(delay), v1r, v1i);
            mag = $sqrt(v1r * v1r + v1i * v1i);
            arg = $atan2(v1i, v1r);
            h3 = shaped(buffer + H3) * 10.0 ** (p[level + 3] * decibels / 20.0);
            h3_phase = (shaped(buffer + H3_PHASE) + p[level + 4] * decibels) * PI / 180.0;
            v3r = h3 * mag * $cos(3.0 * arg + h3_phase);
            v3i = h3 * mag * $sin(3.0 * arg + h3_phase);

            for (harmonic = 1; harmonic <= 3; harmonic += 2) begin
                filter(harmonic * omega, stage1, stage2, node, o1r, o1i, o2r, o2i, yinr, yini);

                // n1 from half the differential through the input coupling
                ycc = harmonic * omega * p[C_COUPLE];
                cdiv(0.0, ycc, yinr, yini + ycc, tr, ti);
                if (harmonic == 1) cmul(0.5 * v1r, 0.5 * v1i, tr, ti, n1r, n1i);
                else cmul(0.5 * v3r, 0.5 * v3i, tr, ti, n1r, n1i);

                // path A gives OUT0, OUT2 (o4 = -o2), OUT4, OUT6; path B the odd ones
                first = path;
                cmul(n1r, n1i, o1r, o1i, tr, ti);
                cmul(-n1r, -n1i, o2r, o2i, ur, ui);
                if (harmonic == 1) begin
                    out_r[first] = tr;
                    out_i[first] = ti;
                    out_r[first + 2] = ur;
                    out_i[first + 2] = ui;
                end else begin
                    out3_r[first] = tr;
                    out3_i[first] = ti;
                    out3_r[first + 2] = ur;
                    out3_i[first + 2] = ui;
                end
            end
        end
        for (k = 0; k < 4; k++) begin
            out_r[k + 4] = -out_r[k];
            out_i[k + 4] = -out_i[k];
            out3_r[k + 4] = -out3_r[k];
            out3_i[k + 4] = -out3_i[k];
        end

        // events of each pair's differential, OUTk rising and OUTk+4 falling
        swing = 1.0e9;
        for (k = 0; k < 4; k++) begin
            a = 2.0 * $sqrt(out_r[k] ** 2 + out_i[k] ** 2);
            pa = $atan2(out_i[k], out_r[k]);
            b = 2.0 * $sqrt(out3_r[k] ** 2 + out3_i[k] ** 2);
            pb = $atan2(out3_i[k], out3_r[k]);
            phase_deg[k] = wrap360(crossing(a, pa, b, pb) * 180.0 / PI);
            phase_deg[k + 4] = wrap360(crossing(a, pa + PI, b, pb + 3.0 * PI) * 180.0 / PI);
            if (half_range(a, pa, b, pb) < swing) swing = half_range(a, pa, b, pb);
        end
        swing_mv = 1000.0 * swing;

        worst = 0.0;
        for (k = 0; k < 8; k++) begin
            step_deg[k] = wrap360(phase_deg[(k + 1) % 8] - phase_deg[k]);
            if (step_deg[k] - 45.0 > worst) worst = step_deg[k] - 45.0;
            if (45.0 - step_deg[k] > worst) worst = 45.0 - step_deg[k];
        end
        phase_err_deg = worst;

        largest = 0.0;
        smallest = 1.0e9;
        for (k = 0; k < 8; k++) begin
            amplitude_v[k] = half_range($sqrt(out_r[k] ** 2 + out_i[k] ** 2),
                                        $atan2(out_i[k], out_r[k]),
                                        $sqrt(out3_r[k] ** 2 + out3_i[k] ** 2),
                                        $atan2(out3_i[k], out3_r[k]));
            if (amplitude_v[k] > largest) largest = amplitude_v[k];
            if (amplitude_v[k] < smallest) smallest = amplitude_v[k];
        end
        amp_imb_db = 20.0 * $log10(largest / smallest);
    endtask

    initial begin
        string path;
        valid = 1'b0;
        name_parameters();
        defaults();
        if ($value$plusargs("model_params=%s", path)) load_file(path);
        forever begin
            if (!$isunknown(trim) && flo_hz > 0.0 && vdd_v > 0.0) begin
                evaluate();
                valid = 1'b1;
            end else begin
                valid = 1'b0;
            end
            @(trim, flo_hz, vdd_v);
        end
    end

endmodule
