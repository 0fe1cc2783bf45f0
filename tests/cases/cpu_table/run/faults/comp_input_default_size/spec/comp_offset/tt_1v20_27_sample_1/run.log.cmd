cd tests/cases/cpu_table/run/faults/comp_input_default_size/spec/comp_offset/tt_1v20_27_sample_1 && stdbuf -oL ngspice -b run.sp
