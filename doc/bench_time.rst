Bench run time
==============

One CI run (``bash .ci/run``) of commit e0839ce on this machine (8 cores),
recorded by ``make bench-time`` (tools/bench_time.py). The drawn cells are simulated
extracted. CPU times are the sum over every ngspice run of a bench, at every corner and
sample; the runs share the cores, so they depend on the load.

The table gives the CPU time of each bench, most expensive first.

===========  ============  =====  ===========
Config       Bench          Runs   CPU minutes
===========  ============  =====  ===========
tagfront     rail            186         56.1
tagfront     field             6         39.7
tagfront     testmode         46         35.5
tagfront     bg_start          9          8.6
tagfront     antenna          12          7.5
tagfront     bg_vref          90          2.9
tagfront     powerup           3          1.6
tagfront     bg_line           3          1.4
other        faults and h    100          1.4
tf_ldo_ea    ea_offset        90          1.3
tagfront     limiter           3          1.1
tagfront     ldo_gap           3          1.0
tagfront     field_strong      3          0.7
tagfront     iq                1          0.6
tagfront     ldo_line          3          0.5
tagfront     bg_loop           6          0.2
tagfront     ldo_start         3          0.2
tagfront     ldo_loop         12          0.1
tf_bandgap   bg_vref           3          0.1
tagfront     testbuf_loop     12          0.1
tf_ldo_pass  pass_drop         3          0.0
===========  ============  =====  ===========

All ngspice runs took 160.5 CPU minutes. The whole CI run, builds, layout
checks and tests included, took 162.7 CPU minutes and 1638 s (27.3 min) of wall time.

The field bench took these wall times at each corner, in seconds.

=========  =====  =====  =====
Corner     Ramps  Burst  Total
=========  =====  =====  =====
tt           270    376    646
ss_cold      529    566   1094
ff_hot       252    408    660
=========  =====  =====  =====
