cd tests/cases/cpu_table/missing/spec/comp_delay/tt_1v20_27 && stdbuf -oL ngspice -b run.sp
