cd spec/lo_buffer/ss_cold && ngspice -b run.sp
