Bench run time
==============

One CI run (``bash .ci/run``) of commit 7366eee on this machine (8 cores),
recorded by ``make bench-time`` (tools/bench_time.py). The drawn cells are simulated
extracted. CPU times are the sum over every ngspice run of a bench, at every corner and
sample; the runs share the cores, so they depend on the load.

The table gives the CPU time of each bench, most expensive first.

===========  ============  =====  ===========
Config       Bench          Runs   CPU minutes
===========  ============  =====  ===========
tagfront     field            18         81.2
tagfront     rail            186         74.6
tagfront     testmode         46         61.6
tagfront     bg_start          9         12.7
tagfront     bg_vref          90          4.1
tagfront     powerup           3          2.9
other        faults and h    109          2.3
tf_ldo_ea    ea_offset        90          2.1
tagfront     bg_line           3          1.7
tagfront     limiter           3          1.5
tagfront     ldo_gap           3          1.3
tagfront     field_strong      3          1.1
tagfront     iq                1          0.7
tagfront     ldo_line          3          0.7
tagfront     bg_loop           6          0.3
tagfront     ldo_start         3          0.2
tagfront     ldo_loop         12          0.1
tf_bandgap   bg_vref           3          0.1
tagfront     testbuf_loop     12          0.1
tf_ldo_pass  pass_drop         3          0.0
===========  ============  =====  ===========

All ngspice runs took 249.5 CPU minutes. The whole CI run, builds, layout
checks and tests included, took 252.7 CPU minutes and 2628 s (43.8 min) of wall time.

The field bench took these wall times at each corner, in seconds. The antenna-side
decks run one after another beside the burst.

=========  =====  =====  =====  =====
Corner     Ramps  Burst  Side   Total
=========  =====  =====  =====  =====
tt           376    822    482   1198
ss_cold      599   1278    527   1877
ff_hot       296    832    474   1127
=========  =====  =====  =====  =====
