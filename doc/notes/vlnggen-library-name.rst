vlnggen names the library after a .v source
===========================================

The first cosimulation build left a library called ``.so`` in its build folder, which
d_cosim could not be pointed at by a sensible name. The vlnggen script takes the output
name from the first argument ending in ``.v`` and ignores ``.sv`` files for this purpose.
The Makefile now links the wrapper into ``build/cosim`` as ``autotrim_cal_cosim.v`` and
passes that link, so the library comes out as ``autotrim_cal_cosim.so``. Verilator still parses the
file as SystemVerilog. The Makefile also checks that the library exists, because ngspice
exits with status 0 when vlnggen stops early.
