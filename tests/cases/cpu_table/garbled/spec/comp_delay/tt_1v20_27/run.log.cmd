cd tests/cases/cpu_table/garbled/spec/comp_delay/tt_1v20_27 && stdbuf -oL ngspice -b run.sp
