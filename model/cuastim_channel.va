`include "disciplines.vams"
`include "constants.vams"

module cuastim_channel(VDDH, VINT, CH, REF, D0, D1, D2, D3, D4, CATH, ANOD, SLEEP, SENSE, HI, LO, VSS);
    inout VDDH, VINT, CH, REF, VSS;
    input D0, D1, D2, D3, D4, CATH, ANOD, SLEEP, SENSE;
    output HI, LO;
    electrical VDDH, VINT, CH, REF, D0, D1, D2, D3, D4, CATH, ANOD, SLEEP, SENSE, HI, LO, VSS;
    electrical cath_on, anod_on;

    // logic inputs
    parameter real vlogic = 0.9 from (0:inf);
    parameter real vedge = 0.1 from (0:inf);
    parameter real t_edge = 20.0e-9 from (0:inf);

    // dac, with its output conductance seen as a slope against V_INT
    parameter real i_lsb = 1.0e-6 from (0:inf);
    parameter real lambda_dac = 0.0;
    parameter real v_int0 = 2.1 from (0:inf);

    // sources, against the dac current and over the stack's V_SD
    parameter real k_cath = 10.0 from (0:inf);
    parameter real k_anod = 10.0 from (0:inf);
    parameter real v_sd0 = 1.5 from (0:inf);
    parameter real lambda = 0.0;
    // triode edge 1 - exp(-(V_SD / v_knee) ** m_knee), fitted where the loop holds the source
    parameter real v_knee = 0.065 from (0:inf);
    parameter real m_knee = 1.0 from (0:inf);
    // anodic current gain after the loop, 1 in the channel
    // the pulse train sets its phase imbalance here, where the monitors cannot see it
    parameter real g_anod = 1.0 from (0:inf);

    // monitors
    parameter real k_ref = 1.0 from (0:inf);
    parameter real k_mon = 10.0 from (0:inf);

    // regulator
    parameter real vref = 1.2 from (0:inf);
    parameter real r1 = 1.15e6 from (0:inf);
    // error mirror: current out of FB over dI into IFEED (NM2 over NM1)
    parameter real k_e = 1.0 from (0:inf);
    parameter real r2 = 1.53e6 from (0:inf);
    parameter real v_drop = 0.2 from [0:inf);
    parameter real t_loop = 0.5e-6 from (0:inf);
    parameter real r_out = 1.0 from (0:inf);
    parameter real i_smooth = 1.0e-8 from (0:inf);
    parameter real v_smooth = 0.01 from (0:inf);

    // sink diode seen through its steering switch
    parameter real v_t = 0.8;
    parameter real beta = 0.03 from (0:inf);

    // residual monitor: CH against +-v_window while SENSE is high, outputs at v_out
    parameter real v_trip_hi = 0.02;
    parameter real v_trip_lo = -0.02;
    parameter real v_decide = 1.0e-3 from (0:inf);
    parameter real v_out = 1.8 from (0:inf);
    parameter real r_out_logic = 1.0e3 from (0:inf);

    parameter real gmin = 1.0e-9 from (0:inf);

    real b0, b1, b2, b3, b4, cath, anod, awake;
    real i_dac, v_cath, v_anod, i_cath, i_anod, i_stim;
    real d_i, v_loop, v_ceiling, v_sink, sense;

    analog function real bit;
        input v, threshold, width;
        real v, threshold, width;
        bit = 0.5 * (1.0 + tanh((v - threshold) / width));
    endfunction

    // smooth max(x, 0) and min(a, b)
    analog function real positive;
        input x, scale;
        real x, scale;
        positive = 0.5 * (x + sqrt(x * x + scale * scale));
    endfunction

    analog function real smaller;
        input a, b, scale;
        real a, b, scale;
        smaller = 0.5 * (a + b - sqrt((a - b) * (a - b) + scale * scale));
    endfunction

    // triode edge of the cascoded source
    // V_SD is floored smoothly at zero so that the current keeps a slope there.
    analog function real triode;
        input v_sd, knee, sharpness, scale;
        real v_sd, knee, sharpness, scale, x;
        begin
            x = 0.5 * (v_sd + sqrt(v_sd * v_sd + scale * scale)) / knee;
            triode = 1.0 - exp(-pow(x, sharpness));
        end
    endfunction

    analog begin
        b0 = bit(V(D0, VSS), vlogic, vedge);
        b1 = bit(V(D1, VSS), vlogic, vedge);
        b2 = bit(V(D2, VSS), vlogic, vedge);
        b3 = bit(V(D3, VSS), vlogic, vedge);
        b4 = bit(V(D4, VSS), vlogic, vedge);
        awake = 1.0 - bit(V(SLEEP, VSS), vlogic, vedge);

        // phase controls through a first-order edge, so that the source and
        // the sink turn on together over tens of nanoseconds, not within one step
        I(cath_on) <+ V(cath_on) - bit(V(CATH, VSS), vlogic, vedge) + ddt(t_edge * V(cath_on));
        I(anod_on) <+ V(anod_on) - bit(V(ANOD, VSS), vlogic, vedge) + ddt(t_edge * V(anod_on));
        cath = V(cath_on);
        anod = V(anod_on);

        // dac, off with its bias in standby
        i_dac = awake * i_lsb * (b0 + 2.0 * b1 + 4.0 * b2 + 8.0 * b3 + 16.0 * b4)
                * (1.0 + lambda_dac * (V(VINT, VSS) - v_int0));

        // sources: PM9 into REF, PM5 into CH
        v_cath = V(VINT, REF);
        v_anod = V(VINT, CH);
        i_cath = cath * k_cath * i_dac * triode(v_cath, v_knee, m_knee, v_smooth) * (1.0 + lambda * (v_cath - v_sd0));
        i_anod = anod * k_anod * i_dac * triode(v_anod, v_knee, m_knee, v_smooth) * (1.0 + lambda * (v_anod - v_sd0));
        i_stim = i_cath + i_anod;
        I(VINT, REF) <+ i_cath;
        I(VINT, CH) <+ g_anod * i_anod;

        // regulator: PM7 against the stimulus monitor into IFEED, k_e times that out of FB
        // the monitor sees the source's current before g_anod
        d_i = (cath + anod) * positive(k_ref * i_dac - i_stim / k_mon, i_smooth);
        v_loop = vref * (1.0 + r1 / r2) + k_e * r1 * d_i;
        v_ceiling = V(VDDH, VSS) - v_drop;
        // the loop's settling as one lag, which also keeps V_INT off its own algebraic loop
        // asleep, V_INT falls to VSS through the same lag
        I(VINT, VSS) <+ (V(VINT, VSS) - awake * smaller(v_loop, v_ceiling, v_smooth)) / r_out
                        + ddt(t_loop / r_out * V(VINT, VSS));

        // shared sink, CH in the cathodic phase and REF in the anodic
        v_sink = positive(V(CH, VSS) - v_t, v_smooth);
        I(CH, VSS) <+ cath * 0.5 * beta * v_sink * v_sink + gmin * V(CH, VSS);
        v_sink = positive(V(REF, VSS) - v_t, v_smooth);
        I(REF, VSS) <+ anod * 0.5 * beta * v_sink * v_sink + gmin * V(REF, VSS);

        // residual monitor, a smooth decision with no state, low while disabled or asleep
        sense = awake * bit(V(SENSE, VSS), vlogic, vedge);
        I(HI, VSS) <+ (V(HI, VSS) - v_out * sense * bit(V(CH, VSS), v_trip_hi, v_decide)) / r_out_logic;
        I(LO, VSS) <+ (V(LO, VSS) - v_out * sense * bit(-V(CH, VSS), -v_trip_lo, v_decide)) / r_out_logic;
    end
endmodule
