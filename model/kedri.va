// =============================================================================
// kedri.va          KEDRI bias-current reference, behavioural model
// =============================================================================
// Defaults are the model bench's fit at tt, 1.8 V, 27 C, rounded. The fitted
// cards of tt, ss and ff are model/kedri_tt.model and the like.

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
    parameter real gen_head      = 0.0;
    parameter real gen_head_tc1  = 0.0;
    parameter real gen_body      = 692.26;
    parameter real gen_tc1       = 8.916e-4;
    parameter real gen_tc2       = 8.443e-7;
    parameter real high_head     = 115.09;
    parameter real high_head_tc1 = 0.0;
    parameter real high_body     = 3240.1;
    parameter real high_tc1      = 5.0746e-4;
    parameter real high_tc2      = 1.2219e-6;
    parameter real r_scale       = 1.0;
    parameter real gen_skew      = 1.0;
    parameter real high_skew     = 1.0;

    // -------------------------------------------------------------------------
    // Beta-multiplier
    // -------------------------------------------------------------------------
    // quiescent is the supply current of the bias block and the OTA in units
    // of I_bm.

    parameter real vdd_nom       = 1.8;
    parameter real vrtop0        = 89.469e-3;
    parameter real vrtop_tc1     = 3.2550e-3;
    parameter real vrtop_tc2     = 9.491e-7;
    parameter real vrtop_psr     = 5.519e-4;
    parameter real quiescent     = 7.162;

    // -------------------------------------------------------------------------
    // TC code
    // -------------------------------------------------------------------------
    // m and q are a base, at code -8, plus one weight for each bit of the
    // offset-binary code, each with its own tc1 and tc2.

    parameter real m_base        = 0.248;
    parameter real m_base_tc1    = 0.0;
    parameter real m_base_tc2    = 0.0;
    parameter real m_bit0        = 0.087;
    parameter real m_bit0_tc1    = 0.0;
    parameter real m_bit0_tc2    = 0.0;
    parameter real m_bit1        = 0.174;
    parameter real m_bit1_tc1    = 0.0;
    parameter real m_bit1_tc2    = 0.0;
    parameter real m_bit2        = 0.348;
    parameter real m_bit2_tc1    = 0.0;
    parameter real m_bit2_tc2    = 0.0;
    parameter real m_bit3        = 0.696;
    parameter real m_bit3_tc1    = 0.0;
    parameter real m_bit3_tc2    = 0.0;
    parameter real q_base        = 0.0599;
    parameter real q_base_tc1    = 0.0;
    parameter real q_base_tc2    = 0.0;
    parameter real q_bit0        = 0.01747;
    parameter real q_bit0_tc1    = 0.0;
    parameter real q_bit0_tc2    = 0.0;
    parameter real q_bit1        = 0.03494;
    parameter real q_bit1_tc1    = 0.0;
    parameter real q_bit1_tc2    = 0.0;
    parameter real q_bit2        = 0.06988;
    parameter real q_bit2_tc1    = 0.0;
    parameter real q_bit2_tc2    = 0.0;
    parameter real q_bit3        = 0.13976;
    parameter real q_bit3_tc1    = 0.0;
    parameter real q_bit3_tc2    = 0.0;

    // -------------------------------------------------------------------------
    // Supply headroom
    // -------------------------------------------------------------------------
    // Every current follows tanh((supply - v_floor) / v_soft) below the knee.
    // The defaults put 99 % at the fitted minimum supply of tt, 1.27 V.

    parameter real v_floor       = 1.10;
    parameter real v_soft        = 0.064;

    // -------------------------------------------------------------------------
    // Loop offset
    // -------------------------------------------------------------------------

    parameter real offset0       = 1.021e-4;
    parameter real offset_tc1    = 1.408e-7;
    parameter real offset_tc2    = 3.53e-10;
    parameter real offset_psr    = -1.254e-5;

    // -------------------------------------------------------------------------
    // Output mirror
    // -------------------------------------------------------------------------
    // copy and q hold at vsd_nom and vsdq_nom. g_copy and g_q are the relative
    // current change per volt of source-drain voltage above that, and v_knee
    // sets the compliance, 99 % of the current at 2.65 v_knee.

    parameter real copy0         = 1.00016;
    parameter real copy_tc1      = 1.13e-6;
    parameter real copy_tc2      = -8.9e-9;
    parameter real vsd_nom       = 0.9;
    parameter real vsdq_nom      = 1.35;
    parameter real g_copy        = 1.801e-3;
    parameter real g_q           = 1.388e-3;
    parameter real v_knee        = 0.1347;

    // -------------------------------------------------------------------------
    // Power-down
    // -------------------------------------------------------------------------
    // With en low the outputs carry nothing and the supply draws the leakage
    // i_off exp(off_tc1 dt + off_tc2 dt^2), fitted at the corner's supply.

    parameter real i_off         = 1.4e-9;
    parameter real off_tc1       = 0.0;
    parameter real off_tc2       = 0.0;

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
