cd spec/lo_buffer/tt && ngspice -b run.sp
