// ACM MOSFET

`include "disciplines.vams"

module acm(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    parameter integer type = 1 from [-1:1] exclude 0;
    parameter real vt0 = 0.5;
    parameter real gamma = 0.5 from (0:inf);
    parameter real phi = 0.9 from (0:inf);
    parameter real is = 1e-7 from (0:inf);
    parameter real sigma = 0.0;
    parameter real zeta = 0.05 from (0:inf);
    parameter real lambda = 0.1 from (0:inf);
    parameter real theta = 0.1 from (0:inf);
    parameter real ideality = 1.2 from (0:inf);
    parameter real ve = 1000.0 from (0:inf);
    parameter real eta = 0.0 from [0:inf);
    parameter real sigmad = 0.0 from [0:inf);
    parameter real kd = 0.0;
    parameter real rs = 0.0 from [0:inf);
    parameter real phit = 0.025865 from (0:inf);
    parameter real w = 1e-6 from (0:inf);
    parameter real l = 1e-6 from (0:inf);
    parameter real cox = 8e-3 from (0:inf);
    parameter real cov = 0.0 from [0:inf);
    parameter real cj = 0.0 from [0:inf);
    parameter real pb = 0.8 from (0:inf);
    parameter real mj = 0.5 from (0:1);

    real delta, sharpness;
    real vg, vd, vs, vp0, n, vp, qs, qd, vds, vb, knee, mobility;
    real id, gap, previous, next, step;
    integer pass, settled;
    real zetaq, qf, qr, spread, smoothq, k, front, back, total, share, unit, qi, qdi, qsi, qbi, qgi, overd, overs, jd, js;

    (* desc="gate charge", units="C" *) real qg;
    (* desc="drain charge", units="C" *) real qdt;
    (* desc="source charge", units="C" *) real qst;
    (* desc="bulk charge", units="C" *) real qb;
    (* desc="gate capacitance", units="F" *) real cgg;
    (* desc="gate-drain capacitance", units="F" *) real cgd;
    (* desc="gate-source capacitance", units="F" *) real cgs;
    (* desc="drain capacitance", units="F" *) real cdd;
    (* desc="drain-gate capacitance", units="F" *) real cdg;
    (* desc="drain-bulk capacitance", units="F" *) real cdb;
    (* desc="source capacitance", units="F" *) real css;
    (* desc="source-gate capacitance", units="F" *) real csg;
    (* desc="source-bulk capacitance", units="F" *) real csb;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1.0 + exp(-x));
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog function real charge;
        input u, m;
        real u, m, y, soft, x, e;
        integer step;
        begin
            y = (u + 1.0) / m - ln(m);
            if (y > -20)
                soft = softplus(y);
            else
                soft = exp(y);
            x = ln(m * soft * (1.0 - ln(1.0 + soft) / (2.0 + soft)));
            y = u + 1.0;
            for (step = 0; step < 5; step = step + 1) begin
                e = exp(x);
                x = x - (e + m * x - y) / (e + m);
            end
            charge = exp(x);
        end
    endfunction

    analog function real slope;
        input gamma, phi, phit, vp0;
        real gamma, phi, phit, vp0;
        slope = 1.0 + gamma / (2.0 * sqrt(phi + vp0 + 4.0 * phit));
    endfunction

    analog function real saturation;
        input q, zeta;
        real q, zeta, a, bb;
        begin
            a = 1.0 / zeta;
            bb = q + 1.0;
            saturation = q * (q + 2.0) / (a + bb + sqrt(a * a + 2.0 * a * bb + 1.0));
        end
    endfunction

    analog function real smax;
        input a, bb, p;
        real a, bb, p, m;
        begin
            m = max(a, bb);
            smax = m * pow(pow(a / m, p) + pow(bb / m, p), 1.0 / p);
        end
    endfunction

    // Mobility factor from the mean inversion charge and the rise of the
    // depletion charge above its value at psi = phi, both kept positive
    analog function real mobility_factor;
        input theta, eta, gamma, phi, phit, vp, qs, qd;
        real theta, eta, gamma, phi, phit, vp, qs, qd, inversion, psi, depletion;
        begin
            inversion = phit * (qs + qd) / 2.0;
            psi = phit * softplus((phi + vp - inversion) / phit);
            depletion = phit * softplus(gamma * (sqrt(psi) - sqrt(phi)) / phit);
            mobility_factor = 1.0 / (1.0 + theta * (inversion + eta * depletion));
        end
    endfunction

    // Drain current of the channel alone at its own end voltages
    analog function real intrinsic;
        input vt0, gamma, phi, is, sigma, zeta, lambda, theta, ideality, ve, eta, sigmad, kd, phit, vg, vd, vs;
        real vt0, gamma, phi, is, sigma, zeta, lambda, theta, ideality, ve, eta, sigmad, kd, phit, vg, vd, vs;
        real knee, vp0, n, n0, vds, vb, vp, qs, qd, mobility, qm, qsat, vdsat, excess, shortening, zetaeq;
        real qse, qde, difference, smooth;
        begin
            // Bias point
            knee = 4.0 * phit;
            vp0 = knee * softplus((vg - vt0 + phi + gamma * sqrt(phi)) / knee);
            vp0 = vp0 - phi - gamma * (sqrt(vp0 + gamma * gamma / 4.0) - gamma / 2.0);
            n = slope(gamma, phi, phit, vp0);
            vds = sqrt((vd - vs) * (vd - vs) + phit * phit);
            vb = (vd + vs - vds) / 2.0;
            vp = vp0 + sigma / n * (vd + vs) + sigmad * (1.0 + kd * vb) * (vds - phit) / n;
            qs = charge((vp - vs) / phit, ideality);
            qd = charge((vp - vd) / phit, ideality);
            n0 = slope(gamma, phi, phit, 0.0);

            // Mobility and length modulation
            mobility = mobility_factor(theta, eta, gamma, phi, phit, vp, qs, qd);
            qm = smax(qs, qd, 16.0);
            qsat = saturation(qm, zeta * mobility);
            vdsat = phit * (qm - qsat + ideality * ln(qm / qsat));
            excess = knee * softplus((vds - vdsat) / knee);
            shortening = 1.0 + lambda * ve * ln(1.0 + excess / ve);
            zetaeq = zeta * mobility * shortening;

            // Saturation bound and velocity saturation
            qse = smax(qs, saturation(qd, zetaeq), 16.0);
            qde = smax(qd, saturation(qs, zetaeq), 16.0);
            difference = qse - qde;
            smooth = sqrt(difference * difference + 0.01 * 0.01) - 0.01;
            intrinsic = is * n / n0 * mobility * shortening * difference * (qse + qde + 2.0) / (1.0 + zetaeq * smooth);
        end
    endfunction

    // Charge of a gate-edge junction at reverse bias v, its capacitance
    // continued linearly past half the built-in voltage in forward bias
    analog function real junction;
        input cj, pb, mj, v;
        real cj, pb, mj, v, limit, base, charge0, cap0, rise, step;
        begin
            limit = -0.5 * pb;
            if (v >= limit)
                junction = cj * pb / (1.0 - mj) * (pow(1.0 + v / pb, 1.0 - mj) - 1.0);
            else begin
                base = 1.0 - 0.5;
                charge0 = cj * pb / (1.0 - mj) * (pow(base, 1.0 - mj) - 1.0);
                cap0 = cj * pow(base, -mj);
                rise = -mj / pb * cap0 / base;
                step = v - limit;
                junction = charge0 + cap0 * step + rise * step * step / 2.0;
            end
        end
    endfunction

    analog begin
        delta = 0.01;
        sharpness = 16.0;
        vg = type * V(g, b);
        vd = type * V(d, b);
        vs = type * V(s, b);

        // Channel at the terminal voltages, for the charges
        knee = 4.0 * phit;
        vp0 = knee * softplus((vg - vt0 + phi + gamma * sqrt(phi)) / knee);
        vp0 = vp0 - phi - gamma * (sqrt(vp0 + gamma * gamma / 4.0) - gamma / 2.0);
        n = slope(gamma, phi, phit, vp0);
        vds = sqrt((vd - vs) * (vd - vs) + phit * phit);
        vb = (vd + vs - vds) / 2.0;
        vp = vp0 + sigma / n * (vd + vs) + sigmad * (1.0 + kd * vb) * (vds - phit) / n;
        qs = charge((vp - vs) / phit, ideality);
        qd = charge((vp - vd) / phit, ideality);
        mobility = mobility_factor(theta, eta, gamma, phi, phit, vp, qs, qd);

        // Current through the channel and R_S at each end: secant steps on
        // g(I) = I - f(V_D - I R_S, V_S + I R_S), the first with the slope of
        // a linear channel, ended early by two equal residuals, as in the Tcl
        // evaluator
        id = intrinsic(vt0, gamma, phi, is, sigma, zeta, lambda, theta, ideality, ve, eta, sigmad, kd, phit,
            vg, vd, vs);
        if (rs > 0) begin
            gap = id - intrinsic(vt0, gamma, phi, is, sigma, zeta, lambda, theta, ideality, ve, eta, sigmad, kd,
                phit, vg, vd - id * rs, vs + id * rs);
            previous = id;
            id = id - gap / (1.0 + 2.0 * rs * id * (vd - vs) / ((vd - vs) * (vd - vs) + phit * phit));
            settled = 0;
            for (pass = 1; pass < 5; pass = pass + 1) begin
                if (settled == 0) begin
                    next = id - intrinsic(vt0, gamma, phi, is, sigma, zeta, lambda, theta, ideality, ve, eta,
                        sigmad, kd, phit, vg, vd - id * rs, vs + id * rs);
                    if (next == gap)
                        settled = 1;
                    else begin
                        step = next * (id - previous) / (next - gap);
                        previous = id;
                        gap = next;
                        id = id - step;
                    end
                end
            end
        end

        I(d, s) <+ type * id;

        // Intrinsic charges over the whole length, without the length term
        zetaq = zeta * mobility;
        qf = smax(qs, saturation(qd, zetaq), sharpness);
        qr = smax(qd, saturation(qs, zetaq), sharpness);
        spread = qf - qr;
        smoothq = sqrt(spread * spread + delta * delta) - delta;
        k = zetaq * smoothq * (qf + qr + 2.0) / (2.0 * (1.0 + zetaq * smoothq));
        front = qf + 1.0 - k;
        back = qr + 1.0 - k;
        total = 2.0 / 3.0 * (front * front + front * back + back * back) / (front + back) - 1.0 + k;
        share = 2.0 / 15.0 * (2.0 * front * front * front + 4.0 * front * front * back
            + 6.0 * front * back * back + 3.0 * back * back * back) / ((front + back) * (front + back))
            - (1.0 - k) / 2.0;
        unit = -w * l * n * cox * phit;
        qi = unit * total;
        qdi = unit * share;
        qsi = qi - qdi;
        qbi = -(n - 1.0) / n * qi - w * l * gamma * gamma * cox / (2.0 * (n - 1.0));
        qgi = -qbi - qi;

        // Overlap and gate-edge junction charges
        overd = cov * (vg - vd);
        overs = cov * (vg - vs);
        jd = junction(cj, pb, mj, vd);
        js = junction(cj, pb, mj, vs);
        qg = type * (qgi + overd + overs);
        qdt = type * (qdi - overd + jd);
        qst = type * (qsi - overs + js);
        qb = type * (qbi - jd - js);
        I(g, b) <+ ddt(qg);
        I(d, b) <+ ddt(qdt);
        I(s, b) <+ ddt(qst);

        // Operating-point capacitances
        cgg = ddx(qg, V(g));
        cgd = -ddx(qg, V(d));
        cgs = -ddx(qg, V(s));
        cdd = ddx(qdt, V(d));
        cdg = -ddx(qdt, V(g));
        cdb = -ddx(qdt, V(b));
        css = ddx(qst, V(s));
        csg = -ddx(qst, V(g));
        csb = -ddx(qst, V(b));
    end
endmodule
