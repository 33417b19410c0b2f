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
        default_value("r_unit_ohm", 228.8375);
        default_value("c_couple", 6.031998e-13);
        default_value("c_output", 3.0217178e-13);
        default_value("c_block", 3.0385664e-12);
        default_value("c_hp_base", 6.3778924e-13);
        default_value("c_hp_bit0", 2.1302543e-14);
        default_value("c_hp_bit1", 4.1586892e-14);
        default_value("c_hp_bit2", 8.0473909e-14);
        default_value("c_hp_bit3", 1.5839459e-13);
        default_value("c_hp_node_base", 8.5349097e-14);
        default_value("c_hp_node_bit0", -4.0977041e-15);
        default_value("c_hp_node_bit1", -6.6054291e-15);
        default_value("c_hp_node_bit2", -1.0854967e-14);
        default_value("c_hp_node_bit3", -1.898469e-14);
        default_value("c_lp_base", 2.3733279e-13);
        default_value("c_lp_bit0", 6.2288683e-15);
        default_value("c_lp_bit1", 1.3282259e-14);
        default_value("c_lp_bit2", 2.8295759e-14);
        default_value("c_lp_bit3", 5.8437327e-14);
        default_value("c_a1_base", 1.1731622e-13);
        default_value("c_a1_bit0", 2.7344375e-15);
        default_value("c_a1_bit1", 5.4659813e-15);
        default_value("c_a1_bit2", 1.072453e-14);
        default_value("c_a1_bit3", 2.117211e-14);
        default_value("c_a2_base", 6.8647566e-14);
        default_value("c_a2_bit0", 5.0453548e-16);
        default_value("c_a2_bit1", 3.100421e-15);
        default_value("c_a2_bit2", 6.3023449e-15);
        default_value("c_a2_bit3", 1.1737155e-14);
        default_value("c_b1_base", 1.1731156e-13);
        default_value("c_b1_bit0", 2.7329609e-15);
        default_value("c_b1_bit1", 5.4646196e-15);
        default_value("c_b1_bit2", 1.072339e-14);
        default_value("c_b1_bit3", 2.1171502e-14);
        default_value("c_b2_base", 6.8647567e-14);
        default_value("c_b2_bit0", 5.0453539e-16);
        default_value("c_b2_bit1", 3.1004212e-15);
        default_value("c_b2_bit2", 6.3023451e-15);
        default_value("c_b2_bit3", 1.1737157e-14);
        default_value("c_a_m_base", 5.7805393e-14);
        default_value("c_a_m_bit0", 6.9276844e-15);
        default_value("c_a_m_bit1", 7.6211664e-15);
        default_value("c_a_m_bit2", 1.0743072e-14);
        default_value("c_a_m_bit3", 1.5825499e-14);
        default_value("c_a_o_base", 3.139472e-14);
        default_value("c_a_o_bit0", 2.7647999e-16);
        default_value("c_a_o_bit1", 6.5871602e-15);
        default_value("c_a_o_bit2", 1.03801e-14);
        default_value("c_a_o_bit3", 1.7394987e-14);
        default_value("c_b_m_base", 5.7803112e-14);
        default_value("c_b_m_bit0", 6.9271988e-15);
        default_value("c_b_m_bit1", 7.620548e-15);
        default_value("c_b_m_bit2", 1.0742251e-14);
        default_value("c_b_m_bit3", 1.5824074e-14);
        default_value("c_b_o_base", 3.1394746e-14);
        default_value("c_b_o_bit0", 2.7647975e-16);
        default_value("c_b_o_bit1", 6.5871637e-15);
        default_value("c_b_o_bit2", 1.0380106e-14);
        default_value("c_b_o_bit3", 1.7394995e-14);
        default_value("gate_a", 0.21773557);
        default_value("gin_a", -2.3524779e-05);
        default_value("cin_a", 6.9557339e-14);
        default_value("gain_a", 5.1444365);
        default_value("delay_deg_a", 20.925662);
        default_value("h3_a", 0.0025144056);
        default_value("h3_deg_a", -112.41164);
        default_value("gate_b", 0.22745012);
        default_value("gin_b", -2.1992425e-05);
        default_value("cin_b", 6.9726472e-14);
        default_value("gain_b", 5.0490865);
        default_value("delay_deg_b", 20.67415);
        default_value("h3_b", 0.002732912);
        default_value("h3_deg_b", -111.37417);
        default_value("gbase", 0.00020326301);
        default_value("cbase", 5.0970642e-15);
        default_value("gain_slope_a", -0.40566413);
        default_value("delay_slope_a", -0.52139178);
        default_value("h3_slope_a", 1.9234062);
        default_value("h3_deg_slope_a", 2.4943913);
        default_value("gain_slope_b", -0.42325122);
        default_value("delay_slope_b", -0.51353025);
        default_value("h3_slope_b", 1.8777697);
        default_value("h3_deg_slope_b", 2.4902648);
        default_value("c_a_n", 2.7625635e-14);
        default_value("c_a_out", 4.7773e-15);
        default_value("c_b_n", 2.755891e-14);
        default_value("c_b_out", 4.7773e-15);
        default_value("flo_ref_hz", 2.75e+09);
        default_value("vdd_ref_v", 1.2);
        default_value("gin_a_df1", -3.4832208e-05);
        default_value("gin_a_df2", 4.714179e-06);
        default_value("gin_a_dv", -2.8854992e-05);
        default_value("gin_b_df1", -3.3952526e-05);
        default_value("gin_b_df2", 2.9930955e-06);
        default_value("gin_b_dv", -2.9303229e-05);
        default_value("cin_a_df1", 4.85491e-16);
        default_value("cin_a_df2", 4.56047e-16);
        default_value("cin_a_dv", -3.7120292e-15);
        default_value("cin_b_df1", 3.1447e-16);
        default_value("cin_b_df2", 4.56841e-16);
        default_value("cin_b_dv", -3.8228167e-15);
        default_value("gain_a_df1", -0.44554225);
        default_value("gain_a_df2", -0.34473527);
        default_value("gain_a_dv", 1.5395082);
        default_value("gain_b_df1", -0.42747356);
        default_value("gain_b_df2", -0.3363928);
        default_value("gain_b_dv", 1.5244859);
        default_value("delay_deg_a_df1", 25.895068);
        default_value("delay_deg_a_df2", -2.8444534);
        default_value("delay_deg_a_dv", 0.79206873);
        default_value("delay_deg_b_df1", 25.572096);
        default_value("delay_deg_b_df2", -2.5701431);
        default_value("delay_deg_b_dv", 0.78605509);
        default_value("h3_a_df1", -6.4861684e-05);
        default_value("h3_a_df2", 0.0017217473);
        default_value("h3_a_dv", 0.00011340893);
        default_value("h3_b_df1", 8.9945757e-06);
        default_value("h3_b_df2", 0.001877558);
        default_value("h3_b_dv", 7.5374919e-05);
        default_value("h3_deg_a_df1", 91.49504);
        default_value("h3_deg_a_df2", -49.00832);
        default_value("h3_deg_a_dv", -3.3632194);
        default_value("h3_deg_b_df1", 91.671001);
        default_value("h3_deg_b_df2", -49.09574);
        default_value("h3_deg_b_dv", -4.2319289);
        default_value("gbase_df1", 4.5427e-07);
        default_value("gbase_df2", 2.498e-07);
        default_value("gbase_dv", -1.0430417e-06);
        default_value("cbase_df1", 7.143885e-17);
        default_value("cbase_df2", 4.620585e-17);
        default_value("cbase_dv", -1.9963208e-16);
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
