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
    parameter real phit = 0.025865 from (0:inf);

    real delta, sharpness;
    real vg, vd, vs, vp0, n, n0, vp, qs, qd, mobility, qm, qsat, vdsat, vds, knee;
    real shortening, zetaeq, qse, qde, difference, smooth, id;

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

    analog begin
        delta = 0.01;
        sharpness = 16.0;
        vg = type * V(g, b);
        vd = type * V(d, b);
        vs = type * V(s, b);

        // Pinch-off and slope factor
        knee = 4.0 * phit;
        vp0 = knee * softplus((vg - vt0 + phi + gamma * sqrt(phi)) / knee);
        vp0 = vp0 - phi - gamma * (sqrt(vp0 + gamma * gamma / 4.0) - gamma / 2.0);
        n = slope(gamma, phi, phit, vp0);
        vp = vp0 + sigma / n * (vd + vs);
        qs = charge((vp - vs) / phit, ideality);
        qd = charge((vp - vd) / phit, ideality);
        n0 = slope(gamma, phi, phit, 0.0);

        // Mobility and length modulation
        mobility = 1.0 / (1.0 + theta * phit * (qs + qd) / 2.0);
        qm = smax(qs, qd, sharpness);
        qsat = saturation(qm, zeta * mobility);
        vdsat = phit * (qm - qsat + ideality * ln(qm / qsat));
        vds = sqrt((vd - vs) * (vd - vs) + phit * phit);
        shortening = 1.0 + lambda * knee * softplus((vds - vdsat) / knee);
        zetaeq = zeta * mobility * shortening;

        // Saturation bound and velocity saturation
        qse = smax(qs, saturation(qd, zetaeq), sharpness);
        qde = smax(qd, saturation(qs, zetaeq), sharpness);
        difference = qse - qde;
        smooth = sqrt(difference * difference + delta * delta) - delta;
        id = is * n / n0 * mobility * shortening * difference * (qse + qde + 2.0) / (1.0 + zetaeq * smooth);

        I(d, s) <+ type * id;
    end
endmodule
