# Step solver extension

output := ../../build/lmsolve/liblmsolve.so
objects := ../../build/lmsolve/lmsolve.o ../../build/lmsolve/acm.o

CXX := g++
# Keep -march=native out, because gcc 12 miscompiles under it on some hosts.
# Keep contraction off, so the ACM current rounds as the Tcl evaluator does.
CXXFLAGS := -O2 -fPIC -Wall -ffp-contract=off -DUSE_TCL_STUBS -I/usr/include/tcl8.6 -I/usr/include/eigen3
LDLIBS := -ltclstub8.6

$(output): $(objects)
	$(CXX) -shared -o $@ $(objects) $(LDLIBS)

../../build/lmsolve/%.o: %.cpp acm.h Makefile
	mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -c -o $@ $<
