Bench run time
==============

One CI run (``bash .ci/run``) of commit cbc6edc on this machine (8 cores),
recorded by ``make bench-time`` (tools/bench_time.py). The drawn cells are simulated
extracted. CPU times are the sum over every ngspice run of a bench, at every corner and
sample; the runs share the cores, so they depend on the load.

The table gives the CPU time of each bench, most expensive first.

===========  ============  =====  ===========
Config       Bench          Runs   CPU minutes
===========  ============  =====  ===========
tagfront     rail            186         59.3
tagfront     field             6         39.7
tagfront     testmode         46         30.5
tagfront     bg_start          9          9.6
tagfront     antenna          12          8.8
tagfront     bg_vref          90          3.1
tagfront     powerup           3          1.7
other        faults and h    100          1.6
tagfront     bg_line           3          1.6
tf_ldo_ea    ea_offset        90          1.3
tagfront     limiter           3          1.1
tagfront     field_strong      3          0.9
tagfront     ldo_gap           3          0.9
tagfront     iq                1          0.5
tagfront     ldo_line          3          0.5
tagfront     bg_loop           6          0.2
tagfront     ldo_start         3          0.2
tf_bandgap   bg_vref           3          0.1
tagfront     ldo_loop         12          0.1
tagfront     testbuf_loop     12          0.0
tf_ldo_pass  pass_drop         3          0.0
===========  ============  =====  ===========

All ngspice runs took 162.0 CPU minutes. The whole CI run, builds, layout
checks and tests included, took 164.4 CPU minutes and 1742 s (29.0 min) of wall time.

The field bench took these wall times at each corner, in seconds.

=========  =====  =====  =====
Corner     Ramps  Burst  Total
=========  =====  =====  =====
tt           237    379    615
ss_cold      496    657   1153
ff_hot       213    415    628
=========  =====  =====  =====
