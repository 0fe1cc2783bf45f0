cd tests/cases/cpu_table/run/spec/comp_offset/tt_1v20_27_sample_2 && stdbuf -oL ngspice -b run.sp
