// =============================================================================
// kedri.va          KEDRI bias-current reference, behavioural model
// =============================================================================
// Defaults are the model bench's fit at tt, 1.8 V, 27 C, rounded. Other
// corners take the card that the bench writes (kedri_fitted.model).

`include "constants.vams"
`include "disciplines.vams"

module kedri(vdd, vss, vref, iout1, iout2, iout3, iout4);
    inout vdd, vss, vref, iout1, iout2, iout3, iout4;
    electrical vdd, vss, vref, iout1, iout2, iout3, iout4;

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
    // Beta-multiplier and correction sink
    // -------------------------------------------------------------------------
    // quiescent is the supply current of the bias block and the OTA in units
    // of I_bm.

    parameter real vdd_nom       = 1.8;
    parameter real vrtop0        = 89.469e-3;
    parameter real vrtop_tc1     = 3.2550e-3;
    parameter real vrtop_tc2     = 9.491e-7;
    parameter real vrtop_psr     = 5.519e-4;
    parameter real m0            = 0.94630;
    parameter real m_tc1         = 1.678e-4;
    parameter real m_tc2         = -4.725e-7;
    parameter real quiescent     = 7.162;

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
    parameter real q0            = 0.20017;
    parameter real q_tc1         = -5.42e-6;
    parameter real q_tc2         = 3.70e-8;
    parameter real vsd_nom       = 0.9;
    parameter real vsdq_nom      = 1.35;
    parameter real g_copy        = 1.801e-3;
    parameter real g_q           = 1.388e-3;
    parameter real v_knee        = 0.1347;

    real dt, r_gen, r_high, r_a, r_b, r_c, r;
    real supply, v_rtop, i_bm, m, v_node, q, i_ref, copy;
    real vsd1, vsd2, vsd3, vsd4;

    analog function real polynomial;
        input x, a1, a2;
        real x, a1, a2;
        polynomial = 1.0 + a1 * x + a2 * x * x;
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
        dt     = $temperature - (tnom + `P_CELSIUS0);
        supply = V(vdd, vss);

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
        m      = m0 * polynomial(dt, m_tc1, m_tc2);

        // node N held at vref by the loop, fed back q I_ref by outq
        v_node = V(vref, vss) + offset0 + offset_tc1 * dt + offset_tc2 * dt * dt + offset_psr * (supply - vdd_nom);
        q      = q0 * polynomial(dt, q_tc1, q_tc2) * (1.0 + g_q * (supply - v_node - vsdq_nom));
        i_ref  = (v_node / r + m * i_bm) / (1.0 + q);

        // outputs
        copy = copy0 * polynomial(dt, copy_tc1, copy_tc2) * i_ref;
        vsd1 = V(vdd, iout1);
        vsd2 = V(vdd, iout2);
        vsd3 = V(vdd, iout3);
        vsd4 = V(vdd, iout4);
        I(vdd, iout1) <+ output_current(copy, vsd1, vsd_nom, g_copy, v_knee);
        I(vdd, iout2) <+ output_current(copy, vsd2, vsd_nom, g_copy, v_knee);
        I(vdd, iout3) <+ output_current(copy, vsd3, vsd_nom, g_copy, v_knee);
        I(vdd, iout4) <+ output_current(copy, vsd4, vsd_nom, g_copy, v_knee);

        // reference branch, q branch and the bias currents, which scale with I_bm
        I(vdd, vss) <+ (1.0 + q) * i_ref + quiescent * i_bm;
    end
endmodule
