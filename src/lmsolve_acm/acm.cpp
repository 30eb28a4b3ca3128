// ACM drain current for the fit

#include "acm.h"

#include <algorithm>
#include <cfenv>
#include <cmath>
#include <string>
#include <vector>

// Each function below follows the procedure of the same name in
// lib/lacet/device/acm.tcl, with the same constants and order of operations, so the
// two round alike. Tcl fails on a NaN, so every point is checked for one.

namespace {

const int parameterCount = 15;
// secant steps that solve the series resistance
const int steps = 5;
const double delta = 0.01;
const double sharpness = 16.0;

double softplus(double x) {
    if (x > 0) {
        return x + std::log(1.0 + std::exp(-x));
    }
    return std::log(1.0 + std::exp(x));
}

double charge(double u, double m) {
    double y = (u + 1.0) / m - std::log(m);
    double soft = y > -20 ? softplus(y) : std::exp(y);
    double x = std::log(m * soft * (1.0 - std::log(1.0 + soft) / (2.0 + soft)));
    y = u + 1.0;
    for (int step = 0; step < 5; ++step) {
        double e = std::exp(x);
        x = x - (e + m * x - y) / (e + m);
    }
    return std::exp(x);
}

double pinchoff0(double vt0, double gamma, double phi, double phit, double vg) {
    double width = 4.0 * phit;
    double shifted = width * softplus((vg - vt0 + phi + gamma * std::sqrt(phi)) / width);
    return shifted - phi - gamma * (std::sqrt(shifted + gamma * gamma / 4.0) - gamma / 2.0);
}

double slope(double gamma, double phi, double phit, double vp0) {
    return 1.0 + gamma / (2.0 * std::sqrt(phi + vp0 + 4.0 * phit));
}

double saturation(double q, double zeta) {
    double a = 1.0 / zeta;
    double b = q + 1.0;
    return q * (q + 2.0) / (a + b + std::sqrt(a * a + 2.0 * a * b + 1.0));
}

double smax(double a, double b) {
    double m = std::max(a, b);
    double p = sharpness;
    return m * std::pow(std::pow(a / m, p) + std::pow(b / m, p), 1.0 / p);
}

double intrinsic(const double *values, double vg, double vd, double vs) {
    double vt0 = values[0], gamma = values[1], phi = values[2], is = values[3], sigma = values[4];
    double zeta = values[5], lambda = values[6], theta = values[7], ideality = values[8], ve = values[9];
    double eta = values[10], sigmad = values[11], kd = values[12], phit = values[14];

    // Bias point
    double vp0 = pinchoff0(vt0, gamma, phi, phit, vg);
    double n = slope(gamma, phi, phit, vp0);
    double vds = std::sqrt((vd - vs) * (vd - vs) + phit * phit);
    double vb = (vd + vs - vds) / 2.0;
    double vp = vp0 + sigma / n * (vd + vs) + sigmad * (1.0 + kd * vb) * (vds - phit) / n;
    double qs = charge((vp - vs) / phit, ideality);
    double qd = charge((vp - vd) / phit, ideality);
    double n0 = slope(gamma, phi, phit, 0.0);

    // Mobility
    double inversion = phit * (qs + qd) / 2.0;
    double psi = phit * softplus((phi + vp - inversion) / phit);
    double depletion = phit * softplus(gamma * (std::sqrt(psi) - std::sqrt(phi)) / phit);
    double mobility = 1.0 / (1.0 + theta * (inversion + eta * depletion));

    // Length modulation
    double qm = smax(qs, qd);
    double qsat = saturation(qm, zeta * mobility);
    double vdsat = phit * (qm - qsat + ideality * std::log(qm / qsat));
    double knee = 4.0 * phit;
    double excess = knee * softplus((vds - vdsat) / knee);
    double shortening = 1.0 + lambda * ve * std::log(1.0 + excess / ve);
    double zetaEq = zeta * mobility * shortening;

    // Saturation bound and velocity saturation
    double qse = smax(qs, saturation(qd, zetaEq));
    double qde = smax(qd, saturation(qs, zetaEq));
    double difference = qse - qde;
    double smooth = std::sqrt(difference * difference + delta * delta) - delta;

    return is * n / n0 * mobility * shortening
        * difference * (qse + qde + 2.0) / (1.0 + zetaEq * smooth);
}

double inner(const double *values, double vg, double vd, double vs, double current) {
    double drop = current * values[13];
    return intrinsic(values, vg, vd - drop, vs + drop);
}

double current(const double *values, double vg, double vd, double vs) {
    double id = intrinsic(values, vg, vd, vs);
    double rs = values[13];
    if (rs == 0) {
        return id;
    }
    double phit = values[14];
    double gap = id - inner(values, vg, vd, vs, id);
    double previous = id;
    double vds = vd - vs;
    id = id - gap / (1.0 + 2.0 * rs * id * vds / (vds * vds + phit * phit));
    for (int k = 1; k < steps; ++k) {
        double next = id - inner(values, vg, vd, vs, id);
        if (next == gap) {
            break;
        }
        double step = next * (id - previous) / (next - gap);
        previous = id;
        gap = next;
        id = id - step;
    }
    return id;
}

// Set an error that begins with the command name
int fail(Tcl_Interp *interp, const char *command, const std::string &message) {
    std::string text = std::string(command) + ": " + message;
    Tcl_SetObjResult(interp, Tcl_NewStringObj(text.c_str(), -1));
    Tcl_SetErrorCode(interp, "LMSOLVE", "INPUT", static_cast<char *>(nullptr));
    return TCL_ERROR;
}

// Give a list of doubles as the command's result
int answer(Tcl_Interp *interp, const std::vector<double> &values) {
    Tcl_Obj *list = Tcl_NewListObj(0, nullptr);
    for (double value : values) {
        Tcl_ListObjAppendElement(nullptr, list, Tcl_NewDoubleObj(value));
    }
    Tcl_SetObjResult(interp, list);
    return TCL_OK;
}

bool finite(Tcl_Obj *object, double &value) {
    return Tcl_GetDoubleFromObj(nullptr, object, &value) == TCL_OK && std::isfinite(value);
}

int currents(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
    const char *who = "lmsolve::currents";
    if (objc != 3) {
        Tcl_WrongNumArgs(interp, 1, objv, "values points");
        Tcl_SetErrorCode(interp, "LMSOLVE", "USAGE", static_cast<char *>(nullptr));
        return TCL_ERROR;
    }

    // Read the parameter set
    int count;
    Tcl_Obj **items;
    if (Tcl_ListObjGetElements(nullptr, objv[1], &count, &items) != TCL_OK) {
        return fail(interp, who, "the values are not a list");
    }
    if (count != parameterCount) {
        return fail(interp, who, std::to_string(count) + " values, expected " + std::to_string(parameterCount));
    }
    double values[parameterCount];
    for (int index = 0; index < parameterCount; ++index) {
        if (!finite(items[index], values[index])) {
            return fail(interp, who, "value " + std::to_string(index + 1) + " is not a finite number: "
                + Tcl_GetString(items[index]));
        }
    }

    // Evaluate each bias point
    int pointCount;
    Tcl_Obj **points;
    if (Tcl_ListObjGetElements(nullptr, objv[2], &pointCount, &points) != TCL_OK) {
        return fail(interp, who, "the points are not a list");
    }
    std::vector<double> result;
    result.reserve(pointCount);
    for (int index = 0; index < pointCount; ++index) {
        std::string name = "point " + std::to_string(index + 1);
        Tcl_Obj **bias;
        if (Tcl_ListObjGetElements(nullptr, points[index], &count, &bias) != TCL_OK || count != 3) {
            return fail(interp, who, name + " is not three voltages: " + Tcl_GetString(points[index]));
        }
        double vg, vd, vs;
        if (!finite(bias[0], vg) || !finite(bias[1], vd) || !finite(bias[2], vs)) {
            return fail(interp, who, name + " holds a value that is not a finite number: " + Tcl_GetString(points[index]));
        }
        std::feclearexcept(FE_INVALID);
        double value = current(values, vg, vd, vs);
        if (std::fetestexcept(FE_INVALID) || !std::isfinite(value)) {
            return fail(interp, who, name + " (" + Tcl_GetString(points[index]) + ") gives no finite current");
        }
        result.push_back(value);
    }
    return answer(interp, result);
}

// Residual of a model current of the wrong sign, in natural-log units
const double wrongSign = 10.0;

// A raised residual is capped here, so a wild trial step gives a huge finite
// cost and is rejected, where an overflow would end the fit.
const double raisedLimit = 1e100;

// Relative error above threshold, raised to the power norm as
// (|r|/level)^(power/2) with the sign of r, and the weighted log ratio below.
// The raised terms of the worst points stay near one whatever the level, so
// the term below threshold weighs the same at every pass.
int residuals(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
    const char *who = "lmsolve::residuals";
    if (objc != 5) {
        Tcl_WrongNumArgs(interp, 1, objv, "models points level power");
        Tcl_SetErrorCode(interp, "LMSOLVE", "USAGE", static_cast<char *>(nullptr));
        return TCL_ERROR;
    }
    int modelCount, pointCount;
    Tcl_Obj **models, **points;
    if (Tcl_ListObjGetElements(nullptr, objv[1], &modelCount, &models) != TCL_OK) {
        return fail(interp, who, "the models are not a list");
    }
    if (Tcl_ListObjGetElements(nullptr, objv[2], &pointCount, &points) != TCL_OK) {
        return fail(interp, who, "the points are not a list");
    }
    if (modelCount != pointCount) {
        return fail(interp, who, std::to_string(modelCount) + " models for "
            + std::to_string(pointCount) + " points");
    }
    double level, power;
    if (!finite(objv[3], level) || level <= 0) {
        return fail(interp, who, std::string("the level must be a positive number, not ") + Tcl_GetString(objv[3]));
    }
    if (!finite(objv[4], power) || power < 2) {
        return fail(interp, who, std::string("the power must be a number of at least 2, not ") + Tcl_GetString(objv[4]));
    }
    double half = power / 2.0;

    std::vector<double> result;
    result.reserve(pointCount);
    for (int index = 0; index < pointCount; ++index) {
        std::string name = "point " + std::to_string(index + 1);
        int count;
        Tcl_Obj **fields;
        if (Tcl_ListObjGetElements(nullptr, points[index], &count, &fields) != TCL_OK || count != 6) {
            return fail(interp, who, name + " is not six values: " + Tcl_GetString(points[index]));
        }
        double model, measured, weight;
        int above;
        if (!finite(models[index], model)) {
            return fail(interp, who, "model " + std::to_string(index + 1) + " is not a finite number: "
                + Tcl_GetString(models[index]));
        }
        if (!finite(fields[3], measured) || Tcl_GetBooleanFromObj(nullptr, fields[4], &above) != TCL_OK
                || !finite(fields[5], weight)) {
            return fail(interp, who, name + " holds a value that is not a number: " + Tcl_GetString(points[index]));
        }

        double value;
        if (above) {
            if (measured == 0) {
                return fail(interp, who, name + " is above threshold with a kit current of zero");
            }
            double relative = (model - measured) / measured;
            if (power == 2) {
                value = relative;
            } else {
                value = std::min(std::pow(std::fabs(relative) / level, half), raisedLimit);
                value = relative < 0 ? -value : value;
            }
        } else if (model * measured <= 0) {
            value = weight * wrongSign;
        } else {
            value = weight * std::log(model / measured);
        }
        if (!std::isfinite(value)) {
            return fail(interp, who, name + " gives a residual that is not finite: " + Tcl_GetString(points[index]));
        }
        result.push_back(value);
    }
    return answer(interp, result);
}

}  // namespace

int acmInit(Tcl_Interp *interp) {
    if (Tcl_CreateObjCommand(interp, "::lmsolve::currents", currents, nullptr, nullptr) == nullptr
            || Tcl_CreateObjCommand(interp, "::lmsolve::residuals", residuals, nullptr, nullptr) == nullptr) {
        return TCL_ERROR;
    }
    return TCL_OK;
}
