`include "disciplines.vams"

// col and sel_n are ports alone, because the model holds no read-out
module photoreceptor_pixel(pd, vo, vb, col, sel_n, vdd, vss);
    inout pd, vo, vb, col, sel_n, vdd, vss;
    electrical pd, vo, vb, col, sel_n, vdd, vss;

    // states in e-folds of current over reference: the fast loop, the bias and the
    // adapted level of the element
    electrical fast, bias, adapted;

    branch (vb, pd) photo;
    branch (vdd, vb) diode;

    parameter real reference = 1e-9 from (0:inf);

    // values from signoff/photoreceptor.toml

    // tt operating point, step bench
    parameter real vo_10p = 0.652279;
    parameter real vo_100p = 0.834797;
    parameter real vo_1n = 1.01466;
    parameter real vo_10n = 1.20117;
    parameter real pd_10p = 0.310172;
    parameter real pd_100p = 0.390917;
    parameter real pd_1n = 0.4716;
    parameter real pd_10n = 0.55856;

    // plateau gain in V per e-fold
    parameter real gain_10p = 0.264248 from (0:inf);
    parameter real gain_100p = 0.258812 from (0:inf);
    parameter real gain_1n = 0.25749 from (0:inf);
    parameter real gain_10n = 0.28456 from (0:inf);

    // share of the gain in the fast loop and the charges that set the fast and bias time
    // constants (charge over photocurrent), fitted by studies/pixel_model_fit.py to the
    // waveforms of the step bench at tt, up and down. 10 pA takes the values of 100 pA,
    // because the waveforms at 10 pA carry the solver's rounding on vfb.
    parameter real fast_share_10p = 0.516869 from (0:1);
    parameter real fast_share_100p = 0.516869 from (0:1);
    parameter real fast_share_1n = 0.448212 from (0:1);
    parameter real fast_share_10n = 0.543668 from (0:1);
    parameter real fast_charge_10p = 9.55528e-15 from (0:inf);
    parameter real fast_charge_100p = 9.55528e-15 from (0:inf);
    parameter real fast_charge_1n = 7.72557e-15 from (0:inf);
    parameter real fast_charge_10n = 1.29475e-14 from (0:inf);
    parameter real bias_charge_10p = 4.56105e-14 from (0:inf);
    parameter real bias_charge_100p = 4.56105e-14 from (0:inf);
    parameter real bias_charge_1n = 4.31467e-14 from (0:inf);
    parameter real bias_charge_10n = 6.00129e-14 from (0:inf);

    // return of the output after a step: Cf / ga, the adaptation pole of the small-signal
    // model for a large loop gain, with Cf of 304.2 fF from the extracted_gain bench and ga
    // of 3.76 fS, the two element devices in series at the operating point of tt and 1 nA
    parameter real adaptation_time = 81 from (0:inf);

    // diode M4 on vb: vdd - vb at 1 nA and its slope from 10 pA to 10 nA, step bench at tt
    parameter real bias_drop = 0.51769 from (0:inf);
    parameter real bias_slope = 0.0408599 from (0:inf);

    // amplifier current over photocurrent: row supply_current at tt, 29.18 nA per pixel
    // at 1 nA, less the photocurrent
    parameter real amplifier_ratio = 28.18 from [0:inf);

    // least followed photocurrent
    parameter real least_current = 1e-15 from (0:inf);

    real iph, fast_current, bias_current, gain, fast_gain, level;

    // piecewise linear in e-folds at 10 pA, 100 pA, 1 nA and 10 nA, held or extended
    // beyond the ends
    analog function real lookup;
        input position, at_10p, at_100p, at_1n, at_10n, extend;
        real position, at_10p, at_100p, at_1n, at_10n;
        integer extend;
        real decade;
        begin
            decade = ln(10.0);
            if (position < -2 * decade)
                lookup = at_10p + (extend ? (position + 2 * decade) * (at_100p - at_10p) / decade : 0.0);
            else if (position < -decade)
                lookup = at_10p + (position + 2 * decade) * (at_100p - at_10p) / decade;
            else if (position < 0)
                lookup = at_100p + (position + decade) * (at_1n - at_100p) / decade;
            else if (position < decade)
                lookup = at_1n + position * (at_10n - at_1n) / decade;
            else
                lookup = at_10n + (extend ? (position - decade) * (at_10n - at_1n) / decade : 0.0);
        end
    endfunction

    // exp that turns linear far above the range, against overflow in early iterations
    analog function real bounded_exp;
        input argument;
        real argument;
        begin
            if (argument < 40)
                bounded_exp = exp(argument);
            else
                bounded_exp = exp(40.0) * (1 + argument - 40);
        end
    endfunction

    analog begin
        // photocurrent above least_current
        iph = 0.5 * (I(photo) + sqrt(I(photo) * I(photo) + 4 * least_current * least_current));

        fast_current = reference * bounded_exp(V(fast));
        bias_current = reference * bounded_exp(V(bias));

        // log-domain stages, each with a time constant of its charge over its own current.
        // The charges follow the adapted level, so they hold still during a step as in the fit.
        I(fast) <+ ddt(V(fast));
        I(fast) <+ -(iph - fast_current)
            / lookup(V(adapted), fast_charge_10p, fast_charge_100p, fast_charge_1n, fast_charge_10n, 0);
        I(bias) <+ ddt(V(bias));
        I(bias) <+ -(fast_current - bias_current)
            / lookup(V(adapted), bias_charge_10p, bias_charge_100p, bias_charge_1n, bias_charge_10n, 0);
        I(adapted) <+ ddt(V(adapted));
        I(adapted) <+ -(V(bias) - V(adapted)) / adaptation_time;

        // output voltage
        gain = lookup(V(adapted), gain_10p, gain_100p, gain_1n, gain_10n, 0);
        fast_gain = gain * lookup(V(adapted), fast_share_10p, fast_share_100p, fast_share_1n, fast_share_10n, 0);
        level = lookup(V(adapted), vo_10p, vo_100p, vo_1n, vo_10n, 1);
        V(vo, vss) <+ level + fast_gain * (V(fast) - V(adapted)) + (gain - fast_gain) * (V(bias) - V(adapted));

        // pd at the gate level of M2, taken from the adapted state so that pd moves too
        // slowly for the photodiode's capacitance to draw a current that the states see
        V(photo) <+ V(vb, vss) - lookup(V(adapted), pd_10p, pd_100p, pd_1n, pd_10n, 1);

        // bias diode and supply
        I(diode) <+ reference * bounded_exp((V(diode) - bias_drop) / bias_slope);
        I(vdd, vss) <+ amplifier_ratio * bias_current;
    end
endmodule
