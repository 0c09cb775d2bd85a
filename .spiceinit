* .spiceinit   ngspice settings for every project run
set num_threads=1
set ngbehavior=hsa
set skywaterpdk
option noinit
