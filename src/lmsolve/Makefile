# Step solver extension

output := ../../build/lmsolve/liblmsolve.so

CXX := g++
# Keep -march=native out, because gcc 12 miscompiles under it on some hosts
CXXFLAGS := -O2 -fPIC -shared -Wall -DUSE_TCL_STUBS -I/usr/include/tcl8.6 -I/usr/include/eigen3
LDLIBS := -ltclstub8.6

$(output): lmsolve.cpp Makefile
	mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ lmsolve.cpp $(LDLIBS)
