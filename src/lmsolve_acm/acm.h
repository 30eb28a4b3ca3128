// ACM drain current for the fit

#ifndef LMSOLVE_ACM_H
#define LMSOLVE_ACM_H

#include <tcl.h>

int acmInit(Tcl_Interp *interp);

#endif
