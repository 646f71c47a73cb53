// =============================================================================
// kedri.va          KEDRI bias-current reference, behavioural model
// =============================================================================
// The default of every fitted parameter is its value in the tt card,
// model/kedri_tt.model, written here by make cards together with the cards
// (python3 -m kedri.model defaults). A bare .model of kedri is therefore the
// tt fit at 1.8 V and 27 C; ss and ff need their own cards.

`include "constants.vams"
`include "disciplines.vams"

module kedri(vdd, vss, vref, iout1, iout2, iout3, iout4, en, tc0, tc1, tc2, tc3);
    inout vdd, vss, vref, iout1, iout2, iout3, iout4;
    input en, tc0, tc1, tc2, tc3;
    electrical vdd, vss, vref, iout1, iout2, iout3, iout4, en, tc0, tc1, tc2, tc3;

    // -------------------------------------------------------------------------
    // Composite resistor
    // -------------------------------------------------------------------------
    // R = R_A || R_B + alpha R_B. A unit is a head that keeps its value under
    // sheet skew plus a body that scales with its sheet.

    parameter real tnom          = 27.0;
    parameter integer gen_units  = 25;
    parameter integer high_units = 9;
    parameter integer comp_units = 10;
    parameter real gen_head      = 0;
    parameter real gen_head_tc1  = 0;
    parameter real gen_body      = 692.255144;
    parameter real gen_tc1       = 0.0008916;
    parameter real gen_tc2       = 8.44299999e-07;
    parameter real high_head     = 115.092918;
    parameter real high_head_tc1 = -4.99339682e-12;
    parameter real high_body     = 3240.12647;
    parameter real high_tc1      = 0.000507456927;
    parameter real high_tc2      = 1.22187071e-06;
    parameter real r_scale       = 1;
    parameter real gen_skew      = 1.0;
    parameter real high_skew     = 1.0;

    // -------------------------------------------------------------------------
    // Beta-multiplier
    // -------------------------------------------------------------------------
    // quiescent is the supply current of the bias block and the OTA in units
    // of I_bm.

    parameter real vdd_nom       = 1.8;
    parameter real vrtop0        = 0.0894676539;
    parameter real vrtop_tc1     = 0.00325379704;
    parameter real vrtop_tc2     = 9.58017966e-07;
    parameter real vrtop_psr     = 0.000551916395;
    parameter real quiescent     = 8.17209307;

    // -------------------------------------------------------------------------
    // TC code
    // -------------------------------------------------------------------------
    // m and q are a base, at code -8, plus one weight for each bit of the
    // offset-binary code, each with its own tc1 and tc2.

    parameter real m_base        = 0.201968276;
    parameter real m_base_tc1    = 7.45628525e-05;
    parameter real m_base_tc2    = -1.09652636e-07;
    parameter real m_bit0        = 0.0975181339;
    parameter real m_bit0_tc1    = 5.45911196e-05;
    parameter real m_bit0_tc2    = -6.34750506e-08;
    parameter real m_bit1        = 0.195036268;
    parameter real m_bit1_tc1    = 5.45911185e-05;
    parameter real m_bit1_tc2    = -6.34750334e-08;
    parameter real m_bit2        = 0.390072536;
    parameter real m_bit2_tc1    = 5.45911207e-05;
    parameter real m_bit2_tc2    = -6.34750642e-08;
    parameter real m_bit3        = 0.780145071;
    parameter real m_bit3_tc1    = 5.45911155e-05;
    parameter real m_bit3_tc2    = -6.34751232e-08;
    parameter real q_base        = 0.0510071421;
    parameter real q_base_tc1    = -2.04700596e-05;
    parameter real q_base_tc2    = -9.35228576e-07;
    parameter real q_bit0        = 0.019622025;
    parameter real q_bit0_tc1    = -3.85478128e-05;
    parameter real q_bit0_tc2    = -7.87187941e-07;
    parameter real q_bit1        = 0.0392439216;
    parameter real q_bit1_tc1    = -3.85365174e-05;
    parameter real q_bit1_tc2    = -7.87164126e-07;
    parameter real q_bit2        = 0.0784876005;
    parameter real q_bit2_tc1    = -3.85190409e-05;
    parameter real q_bit2_tc2    = -7.87224808e-07;
    parameter real q_bit3        = 0.156974497;
    parameter real q_bit3_tc1    = -3.84864735e-05;
    parameter real q_bit3_tc2    = -7.87401208e-07;

    // -------------------------------------------------------------------------
    // Supply headroom
    // -------------------------------------------------------------------------
    // Every current follows tanh((supply - v_floor) / v_soft) below the knee.
    // The defaults put 99 % at the fitted minimum supply of tt, 1.27 V.

    parameter real v_floor       = 0.96608201;
    parameter real v_soft        = 0.116966128;

    // -------------------------------------------------------------------------
    // Loop offset
    // -------------------------------------------------------------------------

    parameter real offset0       = 0.000102049571;
    parameter real offset_tc1    = 1.42652137e-07;
    parameter real offset_tc2    = 3.63700868e-10;
    parameter real offset_psr    = -1.25394498e-05;

    // -------------------------------------------------------------------------
    // Output mirror
    // -------------------------------------------------------------------------
    // copy and q hold at vsd_nom and vsdq_nom. g_copy and g_q are the relative
    // current change per volt of source-drain voltage above that, and v_knee
    // sets the compliance, 99 % of the current at 2.65 v_knee.

    parameter real copy0         = 1.00015973;
    parameter real copy_tc1      = 1.14347976e-06;
    parameter real copy_tc2      = -8.91927673e-09;
    parameter real vsd_nom       = 0.9;
    parameter real vsdq_nom      = 1.35;
    parameter real g_copy        = 0.00178824392;
    parameter real g_q           = 0.00139932392;
    parameter real v_knee        = 0.13506578;

    // -------------------------------------------------------------------------
    // Power-down
    // -------------------------------------------------------------------------
    // With en low the outputs carry nothing and the supply draws the leakage
    // i_off exp(off_tc1 dt + off_tc2 dt^2), fitted at the corner's supply.

    parameter real i_off         = 7.71986e-10;
    parameter real off_tc1       = 0.0221504293;
    parameter real off_tc2       = 0.000205765409;

    real dt, r_gen, r_high, r_a, r_b, r_c, r, on;
    real supply, headroom, v_rtop, i_bm, m, v_node, q, i_ref, copy;
    real bit0, bit1, bit2, bit3;
    real vsd1, vsd2, vsd3, vsd4;

    analog function real polynomial;
        input x, a1, a2;
        real x, a1, a2;
        polynomial = 1.0 + a1 * x + a2 * x * x;
    endfunction

    // a logic input above half the supply is 1
    analog function real level;
        input v, supply;
        real v, supply;
        level = (v > 0.5 * supply) ? 1.0 : 0.0;
    endfunction

    analog function real output_current;
        input i_copy, vsd, vsd_nom, g_copy, v_knee;
        real i_copy, vsd, vsd_nom, g_copy, v_knee, vsd_pos;
        begin
            vsd_pos = 0.5 * (vsd + sqrt(vsd * vsd + 1e-6));
            output_current = i_copy * (1.0 + g_copy * (vsd - vsd_nom)) * tanh(vsd_pos / v_knee);
        end
    endfunction

    analog begin
        dt       = $temperature - (tnom + `P_CELSIUS0);
        supply   = V(vdd, vss);
        headroom = tanh(0.5 * ((supply - v_floor) + sqrt((supply - v_floor) * (supply - v_floor) + 1e-6)) / v_soft);

        on = level(V(en, vss), supply);

        // offset-binary code, the sign bit inverted
        bit0 = level(V(tc0, vss), supply);
        bit1 = level(V(tc1, vss), supply);
        bit2 = level(V(tc2, vss), supply);
        bit3 = 1.0 - level(V(tc3, vss), supply);

        // composite, one copy in the reference branch and one in the core
        r_gen  = gen_head * (1.0 + gen_head_tc1 * dt) + gen_skew * gen_body * polynomial(dt, gen_tc1, gen_tc2);
        r_high = high_head * (1.0 + high_head_tc1 * dt) + high_skew * high_body * polynomial(dt, high_tc1, high_tc2);
        r_a    = gen_units * r_gen;
        r_b    = high_units * r_high;
        r_c    = comp_units * r_high;
        r      = r_scale * (r_a * r_b / (r_a + r_b) + r_c);

        // PTAT correction m I_bm, with the core's own copy of the composite
        v_rtop = vrtop0 * polynomial(dt, vrtop_tc1, vrtop_tc2) + vrtop_psr * (supply - vdd_nom);
        i_bm   = v_rtop / r;
        m      = m_base * polynomial(dt, m_base_tc1, m_base_tc2)
               + bit0 * m_bit0 * polynomial(dt, m_bit0_tc1, m_bit0_tc2)
               + bit1 * m_bit1 * polynomial(dt, m_bit1_tc1, m_bit1_tc2)
               + bit2 * m_bit2 * polynomial(dt, m_bit2_tc1, m_bit2_tc2)
               + bit3 * m_bit3 * polynomial(dt, m_bit3_tc1, m_bit3_tc2);

        // node N held at vref by the loop, fed back q I_ref by the q DAC
        v_node = V(vref, vss) + offset0 + offset_tc1 * dt + offset_tc2 * dt * dt + offset_psr * (supply - vdd_nom);
        q      = (q_base * polynomial(dt, q_base_tc1, q_base_tc2)
                  + bit0 * q_bit0 * polynomial(dt, q_bit0_tc1, q_bit0_tc2)
                  + bit1 * q_bit1 * polynomial(dt, q_bit1_tc1, q_bit1_tc2)
                  + bit2 * q_bit2 * polynomial(dt, q_bit2_tc1, q_bit2_tc2)
                  + bit3 * q_bit3 * polynomial(dt, q_bit3_tc1, q_bit3_tc2))
                 * (1.0 + g_q * (supply - v_node - vsdq_nom));
        i_ref  = headroom * (v_node / r + m * i_bm) / (1.0 + q);

        // outputs
        copy = on * copy0 * polynomial(dt, copy_tc1, copy_tc2) * i_ref;
        vsd1 = V(vdd, iout1);
        vsd2 = V(vdd, iout2);
        vsd3 = V(vdd, iout3);
        vsd4 = V(vdd, iout4);
        I(vdd, iout1) <+ output_current(copy, vsd1, vsd_nom, g_copy, v_knee);
        I(vdd, iout2) <+ output_current(copy, vsd2, vsd_nom, g_copy, v_knee);
        I(vdd, iout3) <+ output_current(copy, vsd3, vsd_nom, g_copy, v_knee);
        I(vdd, iout4) <+ output_current(copy, vsd4, vsd_nom, g_copy, v_knee);

        // reference branch, q branch and the bias currents, which scale with
        // I_bm, or the leakage with en low
        I(vdd, vss) <+ on * ((1.0 + q) * i_ref + headroom * quiescent * i_bm)
                       + (1.0 - on) * i_off * exp(off_tc1 * dt + off_tc2 * dt * dt);
    end
endmodule
