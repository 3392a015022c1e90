cd spec/pfd/tt && stdbuf -oL ngspice -b run.sp
