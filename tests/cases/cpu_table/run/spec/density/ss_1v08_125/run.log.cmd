cd tests/cases/cpu_table/run/spec/density/ss_1v08_125 && stdbuf -oL ngspice -b run.sp
