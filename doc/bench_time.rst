Bench run time
==============

One CI run (``bash .ci/run``) of commit e83c946 on this machine (8 cores),
recorded by ``make bench-time`` (tools/bench_time.py). The drawn cells are simulated
extracted. CPU times are the sum over every ngspice run of a bench, at every corner and
sample; the runs share the cores, so they depend on the load.

The table gives the CPU time of each bench, most expensive first.

===========  ============  =====  ===========
Config       Bench          Runs   CPU minutes
===========  ============  =====  ===========
tagfront     field            21        170.1
tagfront     rail            186        119.1
tagfront     testmode         46        100.4
tagfront     bg_start          9         15.1
tagfront     powerup           3          4.3
tagfront     bg_vref          90          4.2
other        faults and h    112          3.0
tagfront     limiter           3          2.0
tagfront     bg_line           3          2.0
tf_ldo_ea    ea_offset        90          2.0
tagfront     field_strong      3          1.6
tagfront     ldo_gap           3          1.3
tagfront     iq                1          1.2
tagfront     ldo_line          3          0.7
tagfront     bg_loop           6          0.3
tagfront     ldo_start         3          0.3
tf_bandgap   bg_vref           3          0.2
tagfront     ldo_loop         12          0.1
tagfront     testbuf_loop     12          0.1
tf_ldo_pass  pass_drop         3          0.0
===========  ============  =====  ===========

All ngspice runs took 428.1 CPU minutes. The whole CI run, builds, layout
checks and tests included, took 432.4 CPU minutes and 4066 s (67.8 min) of wall time.

The field bench took these wall times at each corner, in seconds. The antenna-side
decks run one after another beside the burst, and the strong-field deck runs beside
them once the antenna-side ramp has found its field.

=========  =====  =====  =====  ======  =====
Corner     Ramps  Burst  Side   Strong  Total
=========  =====  =====  =====  ======  =====
tt           573   1567    907    1177   2139
ss_cold     1071   1862   1006    1306   2934
ff_hot       637   1554    901    1230   2191
=========  =====  =====  =====  ======  =====
