// Levenberg-Marquardt step solver

#include "acm.h"

#include <tcl.h>

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

namespace {

// Below this reciprocal condition of the unit-diagonal normal matrix, fewer
// than two digits of the step can be trusted, so the step is refused.
const double minimumReciprocalCondition = 1e-14;

// Set an error that begins with the command name
int fail(Tcl_Interp *interp, const std::string &message, const char *kind = "INPUT",
         const char *command = "lmsolve::step") {
    std::string text = std::string(command) + ": " + message;
    Tcl_SetObjResult(interp, Tcl_NewStringObj(text.c_str(), -1));
    Tcl_SetErrorCode(interp, "LMSOLVE", kind, static_cast<char *>(nullptr));
    return TCL_ERROR;
}

// Read a value that must be a finite number
bool finite(Tcl_Obj *object, double &value) {
    return Tcl_GetDoubleFromObj(nullptr, object, &value) == TCL_OK && std::isfinite(value);
}

std::string notFinite(const std::string &item, Tcl_Obj *object) {
    return item + " is not a finite number: " + Tcl_GetString(object);
}

std::string number(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3g", value);
    return text;
}

int step(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "jacobian residuals lambda");
        Tcl_SetErrorCode(interp, "LMSOLVE", "USAGE", static_cast<char *>(nullptr));
        return TCL_ERROR;
    }

    // Read the jacobian rows
    int rowCount;
    Tcl_Obj **rows;
    if (Tcl_ListObjGetElements(nullptr, objv[1], &rowCount, &rows) != TCL_OK) {
        return fail(interp, "the jacobian is not a list");
    }
    if (rowCount < 1) {
        return fail(interp, "the jacobian has no rows");
    }
    int columnCount = 0;
    Eigen::MatrixXd jacobian;
    for (int row = 0; row < rowCount; ++row) {
        int count;
        Tcl_Obj **values;
        std::string name = "row " + std::to_string(row + 1);
        if (Tcl_ListObjGetElements(nullptr, rows[row], &count, &values) != TCL_OK) {
            return fail(interp, name + " is not a list");
        }
        if (row == 0) {
            if (count < 1) {
                return fail(interp, "row 1 has no values");
            }
            columnCount = count;
            jacobian.resize(rowCount, columnCount);
        } else if (count != columnCount) {
            return fail(interp, name + " has " + std::to_string(count) + " values, expected "
                + std::to_string(columnCount));
        }
        for (int column = 0; column < columnCount; ++column) {
            if (!finite(values[column], jacobian(row, column))) {
                return fail(interp, notFinite(name + " value " + std::to_string(column + 1), values[column]));
            }
        }
    }

    // Read the residuals
    int residualCount;
    Tcl_Obj **residualValues;
    if (Tcl_ListObjGetElements(nullptr, objv[2], &residualCount, &residualValues) != TCL_OK) {
        return fail(interp, "the residuals are not a list");
    }
    if (residualCount != rowCount) {
        return fail(interp, std::to_string(residualCount) + " residuals for "
            + std::to_string(rowCount) + " jacobian rows");
    }
    Eigen::VectorXd residuals(rowCount);
    for (int row = 0; row < rowCount; ++row) {
        if (!finite(residualValues[row], residuals(row))) {
            return fail(interp, notFinite("residual " + std::to_string(row + 1), residualValues[row]));
        }
    }

    double lambda;
    if (!finite(objv[3], lambda) || lambda < 0) {
        return fail(interp, std::string("lambda must be a finite number >= 0, not ") + Tcl_GetString(objv[3]));
    }

    // Form the normal equations
    Eigen::MatrixXd normal = jacobian.transpose() * jacobian;
    Eigen::VectorXd gradient = jacobian.transpose() * residuals;
    if (!normal.allFinite() || !gradient.allFinite()) {
        return fail(interp, "the normal equations overflow, rescale the parameters", "RANGE");
    }

    // Damp the diagonal. A parameter with no effect has a zero diagonal, so it
    // is damped by lambda times one to keep the system solvable.
    for (int column = 0; column < columnCount; ++column) {
        double diagonal = normal(column, column);
        normal(column, column) += lambda * (diagonal > 0 ? diagonal : 1.0);
        if (!(normal(column, column) > 0)) {
            return fail(interp, "the system is singular: parameter " + std::to_string(column + 1)
                + " has no effect and lambda is 0", "SINGULAR");
        }
    }

    // Scale to a unit diagonal, so the condition check ignores parameter units
    Eigen::VectorXd scale = normal.diagonal().cwiseSqrt().cwiseInverse();
    Eigen::MatrixXd scaled = scale.asDiagonal() * normal * scale.asDiagonal();

    // LDLT works on the small P by P normal matrix, so its cost after one pass
    // over the jacobian does not grow with the number of sweep points.
    Eigen::LDLT<Eigen::MatrixXd> factor(scaled);
    double reciprocalCondition = 0.0;
    if (factor.info() == Eigen::Success) {
        // Take the pivot ratio too, because Eigen's estimate skips zero pivots
        // as its solve does and reports a singular matrix as well conditioned.
        const Eigen::VectorXd &pivots = factor.vectorD();
        double largest = pivots.maxCoeff();
        reciprocalCondition = largest > 0 ? std::min(factor.rcond(), pivots.minCoeff() / largest) : 0.0;
    }
    if (!factor.isPositive() || !(reciprocalCondition >= minimumReciprocalCondition)) {
        return fail(interp, "the system is singular (reciprocal condition " + number(reciprocalCondition)
            + "), the jacobian is rank-deficient for lambda " + number(lambda), "SINGULAR");
    }
    Eigen::VectorXd delta = scale.asDiagonal() * factor.solve(-(scale.asDiagonal() * gradient));
    if (!delta.allFinite()) {
        return fail(interp, "the step is not finite", "SINGULAR");
    }

    Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
    for (int column = 0; column < columnCount; ++column) {
        Tcl_ListObjAppendElement(nullptr, result, Tcl_NewDoubleObj(delta(column)));
    }
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

// Forward-difference jacobian rows from the residuals at shifted parameters
int differences(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
    const char *who = "lmsolve::differences";
    if (objc != 4) {
        Tcl_WrongNumArgs(interp, 1, objv, "shifted residuals steps");
        Tcl_SetErrorCode(interp, "LMSOLVE", "USAGE", static_cast<char *>(nullptr));
        return TCL_ERROR;
    }
    int columnCount, rowCount, stepCount;
    Tcl_Obj **columns, **base, **steps;
    if (Tcl_ListObjGetElements(nullptr, objv[1], &columnCount, &columns) != TCL_OK
            || Tcl_ListObjGetElements(nullptr, objv[2], &rowCount, &base) != TCL_OK
            || Tcl_ListObjGetElements(nullptr, objv[3], &stepCount, &steps) != TCL_OK) {
        return fail(interp, "an argument is not a list", "INPUT", who);
    }
    if (columnCount < 1 || rowCount < 1 || stepCount != columnCount) {
        return fail(interp, std::to_string(columnCount) + " shifted lists, "
            + std::to_string(stepCount) + " steps and " + std::to_string(rowCount) + " residuals", "INPUT", who);
    }

    // Read the base residuals and the steps
    std::vector<double> residuals(rowCount), sizes(columnCount);
    for (int row = 0; row < rowCount; ++row) {
        if (!finite(base[row], residuals[row])) {
            return fail(interp, notFinite("residual " + std::to_string(row + 1), base[row]), "INPUT", who);
        }
    }
    for (int column = 0; column < columnCount; ++column) {
        if (!finite(steps[column], sizes[column]) || sizes[column] == 0) {
            return fail(interp, "step " + std::to_string(column + 1) + " is not a finite non-zero number: "
                + Tcl_GetString(steps[column]), "INPUT", who);
        }
    }

    // Difference each shifted list against the base
    Eigen::MatrixXd jacobian(rowCount, columnCount);
    for (int column = 0; column < columnCount; ++column) {
        int count;
        Tcl_Obj **values;
        if (Tcl_ListObjGetElements(nullptr, columns[column], &count, &values) != TCL_OK || count != rowCount) {
            return fail(interp, "shifted list " + std::to_string(column + 1) + " does not hold "
                + std::to_string(rowCount) + " values", "INPUT", who);
        }
        for (int row = 0; row < rowCount; ++row) {
            double value;
            if (!finite(values[row], value)) {
                return fail(interp, notFinite("shifted list " + std::to_string(column + 1) + " value "
                    + std::to_string(row + 1), values[row]), "INPUT", who);
            }
            jacobian(row, column) = (value - residuals[row]) / sizes[column];
        }
    }

    Tcl_Obj *result = Tcl_NewListObj(0, nullptr);
    for (int row = 0; row < rowCount; ++row) {
        Tcl_Obj *line = Tcl_NewListObj(0, nullptr);
        for (int column = 0; column < columnCount; ++column) {
            Tcl_ListObjAppendElement(nullptr, line, Tcl_NewDoubleObj(jacobian(row, column)));
        }
        Tcl_ListObjAppendElement(nullptr, result, line);
    }
    Tcl_SetObjResult(interp, result);
    return TCL_OK;
}

// Half the sum of squares of a residual list, each value checked
int cost(ClientData, Tcl_Interp *interp, int objc, Tcl_Obj *const objv[]) {
    const char *who = "lmsolve::cost";
    if (objc != 2) {
        Tcl_WrongNumArgs(interp, 1, objv, "residuals");
        Tcl_SetErrorCode(interp, "LMSOLVE", "USAGE", static_cast<char *>(nullptr));
        return TCL_ERROR;
    }
    int count;
    Tcl_Obj **values;
    if (Tcl_ListObjGetElements(nullptr, objv[1], &count, &values) != TCL_OK) {
        return fail(interp, "the residuals are not a list", "INPUT", who);
    }
    double sum = 0.0;
    for (int index = 0; index < count; ++index) {
        double value;
        if (!finite(values[index], value)) {
            return fail(interp, "residual " + std::to_string(index + 1) + " is not a finite number: '"
                + Tcl_GetString(values[index]) + "'", "INPUT", who);
        }
        sum += value * value;
    }
    Tcl_SetObjResult(interp, Tcl_NewDoubleObj(sum / 2.0));
    return TCL_OK;
}

}  // namespace

extern "C" int Lmsolve_Init(Tcl_Interp *interp) {
    if (Tcl_InitStubs(interp, "8.6", 0) == nullptr) {
        return TCL_ERROR;
    }
    if (Tcl_CreateObjCommand(interp, "::lmsolve::step", step, nullptr, nullptr) == nullptr
            || Tcl_CreateObjCommand(interp, "::lmsolve::differences", differences, nullptr, nullptr) == nullptr
            || Tcl_CreateObjCommand(interp, "::lmsolve::cost", cost, nullptr, nullptr) == nullptr) {
        return TCL_ERROR;
    }
    if (acmInit(interp) != TCL_OK) {
        return TCL_ERROR;
    }
    return Tcl_PkgProvide(interp, "lmsolve", "0.1");
}
