netgen -batch netgen.tcl
